# OTA

The OTA is a single-stage, fully differential current-mirror amplifier with a PMOS input pair at
vicm. Each side of the pair feeds an NMOS diode, and a cascoded NMOS sink copies it at a ratio of
1 into its output. The PMOS sources are fixed copies of the reference, so the output current is
half the pair's difference current and the only noise besides the pair's comes from one NMOS
load, one NMOS sink and one PMOS source per side. The cell has 56 transistors (50 in the cut
before the class-AB rework, 57 in the first cut).

Class-AB action comes from two rectifiers and two boost chains that sit on the outputs. Each
input device has a slice of 7 fingers beside its 60 whose drain feeds a rectifier node. A copy of
0.67 times the opposite load and a 0.2 uA bleed pull the node down, so it rises only once the
pair is steered past 0.85/0.15. The rectified current is mirrored 8 times into a PMOS diode,
which drives a source boost on one output, and once more through an NMOS diode into a sink boost
on the other output, each 19 times its diode. Because the slice follows the input voltage
directly, a boost stops within a few nanoseconds of the error entering the dead zone. Every
node of the chain has a bleed, which ends the pulse tails. At rest the copy holds the rectifier
node near 0 V, every device behind it is off, and the chain adds no current and no noise. The
fixed tail carries 19.2 uA, of which the pair takes 17.2 uA.

The CMFB has one degenerated pair per output against vocm, working into a PMOS mirror, and the
error current is integrated on a 4 pF MIM capacitor with a 250 kohm zero resistor. The CMFB
devices supply the part of each sink's current that the fixed source leaves.

Every path from VDD to VSS passes the short-channel header, which is held off in sleep.

The output stacks are sized for 1.14 V, fast and hot, where the top of the swing (vocm + 0.15 V)
leaves a PMOS source and its cascode 0.41 V. Every mirror on pg runs at W/L 0.8 (4.8 um fingers at
6 um), so the sources' Vdsat is 213 mV there, and the cascodes are 192 um wide in deep weak
inversion. Their gates sit 78 mV below pg at tt (61 to 105 mV over the corners), across a
15.4 kohm rppd in the reference branch. The note on the output stacks at 1.14 V gives the three
attempts.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | virtual grounds, common mode vicm |
| outp, outn | output | differential output, common mode vocm |
| vocm | input | output common-mode reference |
| ibias | input | 4.9 uA drawn by the bias block at tt (3.6 uA at ss_cold, 7.4 uA at ff_hot) |
| en | input | high runs the cell, low cuts every branch |
| vdd, vss | supply | |

## Figures

All figures are of the schematic, from `signoff sim signoff/cullalias.toml BENCH --corner X` on
2026-12-23 at commit 5589998. Each bench takes the bias block's own current and common modes at
its corner from a start-up run of the bias cell. Noise is an estimate from kT/C and .noise. The
ota_op bench also runs each corner at 1.14 V for the row ota_saturation_low_supply, which is
judged at ff_hot.

| Figure | Bench | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|---|
| quiescent current | ota_ac iq_ua | 45.7 uA | 32.6 uA | 68.9 uA | about 45 to 50 uA at tt |
| DC gain, worst over +-0.15 V a side | ota_op gain_min_db | 66.3 dB | 67.1 dB | 60.3 dB | 54 dB, 60 dB at tt |
| worst saturation margin over the swing | ota_op sat_margin_mv | 35.1 mV | 25.3 mV | 23.9 mV | 0 mV |
| the same at 1.14 V | ota_op sat_margin_mv, vdd 1.14 | 34.1 mV | 25.3 mV | 16.7 mV | 0 mV at ff_hot |
| output common mode, worst over the swing | ota_op cm_offset_mv | 0.56 mV | 0.88 mV | 0.73 mV | a few mV |
| output common mode at +-0.3 V a side | ota_op cm_overload_mv | 1.2 mV | 7.2 mV | 1.1 mV | |
| unity-gain frequency, integrating-phase load | ota_ac ugf_mhz | 8.0 MHz | 6.4 MHz | 10.3 MHz | 5 MHz at ss_cold |
| 0.3 V step to 0.01 % | ota_ac settle_ns | 442 ns | 626 ns | 284 ns | 800 ns |
| peak output current in the 0.3 V step | ota_ac step_ipeak_ua | 142 uA | 139 uA | 107 uA | |
| largest output common-mode move in the 0.3 V step | ota_ac step_cm_mv | 28.0 mV | 24.5 mV | 31.1 mV | |
| 0.6 V step to 0.01 % | ota_ac settle_large_ns | 338 ns | 678 ns | 245 ns | |
| peak output current in the 0.6 V step | ota_ac large_ipeak_ua | 192 uA | 150 uA | 300 uA | |
| largest output common-mode move in the 0.6 V step | ota_ac large_cm_mv | 19.2 mV | 19.3 mV | 31.8 mV | |
| ADC kick (1 pF a side) | ota_ac kick_mv | 51.3 mV | 50.0 mV | 51.6 mV | |
| error at the ADC's sampling instant | ota_ac kick_error_uv | 1.3 uV | 0.5 uV | 6.9 uV | 30 uV |
| differential phase margin, worst phase | stability dm_pm_deg | 76.7 deg | 79.2 deg | 73.4 deg | 55 deg |
| common-mode phase margin, worst phase | stability cm_pm_deg | 61.3 deg | 61.9 deg | 60.9 deg | 55 deg |
| peak output current, 0.1 V a side overdrive | ota_op ipeak_ua | 545 uA | 421 uA | 897 uA | |
| peak over the cell's quiescent current | ota_op ipeak_ratio | 11.9 | 12.9 | 13.0 | 10 |
| the other output's current over the quiescent current | ota_op ipeak_min_ratio | 9.1 | 9.6 | 10.3 | |
| peak over one output branch's quiescent current | ota_op ipeak_branch_ratio | 64.6 | 70.0 | 70.8 | |
| common-mode settling after en | ota_ac cm_settle_ns | 2.57 us | 3.47 us | 1.35 us | |
| sleep current of the cell | ota_ac ioff_na | 0.34 nA | 0.013 nA | 29.8 nA | nA range |

The peak figures hold both outputs at vocm. The larger current is the sinking output's; the
sourcing output gets about three quarters of it (ipeak_min_ratio), because the sink boosts are
made stronger to balance their extra node (see the note on the boost's common mode).

The ADC kick is run in the integrating-phase network of ota_ac. Its ratio of feedback factor to
load is lower than INT3's in the hold phase, and its smaller load takes a larger kick, so the
figure bounds the output integrator's. The differential margins lie above the 65 to 70 deg
that the settling target was set for, so the loop is overdamped; settling still holds 800 ns.

The cut before the class-AB rework, run on the ota_ac bench of commit 3a0c0d6 with the OTA of
commit 8cd9296 (working copy, without the nodesets of the new nodes), settled the 0.6 V step in
548, 1657 and 687 ns at tt, ss_cold and ff_hot, with a peak output current of 40, 26 and 61 uA
and a common-mode move of 52.6, 113 and 31.1 mV. Its 0.3 V step moved the common mode by 41.7,
73.6 and 20.2 mV.

## Noise

| Term | Share at ff_hot | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| kT/C of the switched branches (ktc_uv) | 62 uV | 53.8 uV | 47.2 uV | 62.0 uV |
| INT1 white (int1_white_uv) | 45 uV with flicker | 33.2 uV | 29.2 uV | 38.0 uV |
| INT1 flicker (int1_flicker_uv) | | 21.2 uV | 20.2 uV | 22.2 uV |
| INT2 white (int2_white_uv) | 35 uV with flicker | 21.2 uV | 18.6 uV | 24.4 uV |
| INT2 flicker (int2_flicker_uv) | | 11.0 uV | 10.5 uV | 11.5 uV |
| INT3 integrating, white (int3_white_uv) | 35 uV with flicker | 16.0 uV | 14.1 uV | 18.3 uV |
| INT3 integrating, flicker (int3_flicker_uv) | | 10.6 uV | 10.1 uV | 11.0 uV |
| INT3 hold, white (hold3_white_uv) | 35 uV with flicker | 16.9 uV | 14.7 uV | 19.9 uV |
| INT3 hold, flicker (hold3_flicker_uv) | | 10.6 uV | 9.9 uV | 11.4 uV |
| total (noise_uv) | 92 uV, limit 106 uV | 76.1 uV | 67.5 uV | 86.5 uV |
| dynamic range (dr_db) | 67 dB, limit 66 dB | 68.9 dB | 69.9 dB | 67.8 dB |

The shares below are of the cell of commit 1bb9e5a and were not rerun for the wider sources,
loads and sinks of commit 8302e7c, which raised the white terms by 3 to 4 %. In the INT1 stage at
ff_hot the input pair gives 53 % of the noise power at 300 kHz, the PMOS
sources 17 %, the sinks 14 %, the loads 12 %, the CMFB devices 3 % and the rectifiers and boosts
0.5 %, most of it the gate current of the sink boosts. At 1 kHz the pair gives 59 %, the sinks
17 %, the loads 15 %, the sources 6 %, the CMFB devices 3 % and the rectifiers and boosts under
0.1 %. The slices give under 0.1 % at both frequencies. These shares come from .noise of the
noise command's INT1 stage, rerun from the run folder of the same run with every device's
contribution printed.

The kit's rppd resistor makes its thermal noise in .noise: tests/test_rppd_noise.py gives
1.006, 1.005 and 1.008 times 4kTR for a 250 kohm rppd at res_typ and 27 C, res_bcs and 85 C, and
res_wcs and -20 C. The OTA's rppd resistors sit in the CMFB and on the cascode gates, so their
noise reaches the differential output only through mismatch.

## Whole circuit

`signoff sim signoff/cullalias.toml tone10k --corner tt --samples 0` on 2026-12-23 at commit
1bb9e5a gives a gain error of 0.0017 dB, THD of -101.0 dB and 152.9 uA of supply current. It
took 828 s of CPU time (/usr/bin/time, user), against 733 s for the cut of commit 9b5090b (gain
error 0.0020 dB, THD -104.9 dB, 158.5 uA), because the three OTAs carry 18 more PSP devices.

## Layout

The cell is drawn by layout/ota.tcl with the kit's Magic device generators and is 178.2 by
196.1 um (`make layout`, which also adds EXTBlock over the resistors; the picture is
doc/ota_layout.png, made by `make doc/ota_layout.png` with scripts/layout_png.py). From the
bottom up it holds the 4 pF capacitor as four 1 pF MIM units, the CMFB resistors, the CMFB row,
three rows of NMOS mirrors inside a p-tap guard ring, the fast NMOS row, the input block and four
PMOS rows in one well on vdd.

| Group | Arrangement |
|---|---|
| input pair | units of 15 fingers, A B B A in the lower row and B A A B in the upper, the 7-finger slices in a row between them, a dummy at each row end; its own well on tail with an n-tap ring, inside a p-tap ring |
| NMOS loads and sinks | units of 3 fingers, A C B E in the lower row and E B C A in the upper (load_p, sink_p, load_n, sink_n), a dummy at each row end; the rectifier copies in a third row at the axis with dummies; all inside a p-tap ring |
| PMOS output sources | units of 3 fingers interleaved p n p n p n, the CMFB sources beside them, a dummy at each end |
| CMFB | each sense pair, its reference device and its tails on its own side of the axis, the degeneration resistors mirrored below them, the zero resistor and the capacitor beside them |
| class-AB chain | rectifiers, turn-arounds and drive diodes next to the axis in the fast NMOS and PMOS rows, each side mirroring the other |

Every transistor keeps its fingers upright. Sources and drains drop on metal2 to metal3 tracks in
the channel below their row, and gates rise from the outer end of their bar to the channel above.
Metal4 trunks join a net's tracks: ports and supplies in two buses beside the rows, internal
nets of a pair among their devices, the positive side on the left and the negative side at the
mirrored place. The two tracks of a pair cover mirrored spans or share one track on either side
of the axis, and every other track covers a span centred on the axis. Supplies run on 2 um
metal4 straps along the bottom (vss) and the top (vdd), and every port is labelled on metal4 in
the top cell. The script reports any two nets whose wires would touch and then writes nothing.

Magic extracts one device a finger (413, 14 of them shorted dummies). `make extract` merges the
fingers of each device into one instance with the schematic's name (scripts/merge_fingers.py),
and both configurations simulate that netlist, which keeps all of Magic's capacitance. The note
on finger extraction gives the reasons.

| Net pair | Extracted wiring capacitance | Difference |
|---|---|---|
| outp, outn | 131.8 fF, 127.0 fF | 3.71 % |
| inp, inn | 121.8 fF, 125.6 fF | 3.07 % |

The rectifier, turn-around and drive nodes of the class-AB chain carry 19 to 24 fF each. With
50 to 90 fF on them, in the first cut, the overload deck did not recover (note on the class-AB
nodes).

Phase margins from the stability deck, worst of the three integrators in both phases:

| Corner | Schematic, differential | Schematic, common mode | Extracted, differential | Extracted, common mode |
|---|---|---|---|---|
| tt | 76.7 | 62.0 | 74.8 | 59.2 |
| ss_cold | 79.2 | 62.6 | 77.4 | 59.8 |
| ff_hot | 73.3 | 61.6 | 71.4 | 58.8 |

The extracted figures and the capacitances come from signoff/ota.toml in the whole run named in
the README, and the schematic margins from `signoff sim signoff/ota.toml stability --schematic`
on the same commit (1cdc7bb).

## Not met or not run

- The peak output current, the figure as ota_op defines it, is 11.9, 12.9 and 13.0 times the
  cell's quiescent current. The sourcing output reaches 9.1, 9.6 and 10.3 times, so for that
  output the target of 10 holds at ff_hot only. The note on the OTA's class-AB boost gives the
  three attempts and why more source current was not kept.
- Mismatch was run on ota_ac at tt alone, with three samples (`--samples 3`, commit 1bb9e5a):
  settling took 406 to 476 ns. It was not rerun on the cell of commit 8302e7c. The offset of the
  CMFB rests on its tails (64 um2 in weak inversion) and on its mirror (32 um2). In the whole
  run named in the README, the wakeup deck's ten mismatch samples put an OTA's output common
  mode up to 7.61 mV from vdd/2 at ready against the 10 mV of wake_cm_mismatch. With the
  schematic OTA (the run of commit 5bb9f45) one sample reached 9.40 mV. The extracted netlist
  lists its devices in another order, and which draw each device takes from a fixed seed was
  not traced, so the two sets of samples are not compared.
- Every whole-circuit deck ran with this cell in that whole run, at tt, ss_cold and ff_hot and
  in every mismatch sample; tone10k and tone20k stop at ss_cold under the kit's PSP103 and ran
  there with the limited build (see the README's results).
- The overload deck drives the filter at twice full scale for 75 us, which holds the OTAs in
  sustained overdrive with their ladder loads; the output common mode moved by at most 12.7 mV
  (cm_shift_mv at ss_cold, same run). A sustained overdrive of the OTA
  alone with free outputs was not simulated.
- The block benches were run at the four crossings by `make crossings` at commit 5589998, and
  every row held (see the document on the crossing corners). The whole-circuit decks were not.
- The figures of the sections before the layout are of the schematic. In the whole run the OTA
  is the extracted one in every deck, and the bias block, clkgen and switches are schematics.
