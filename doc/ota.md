# OTA

The OTA is a single-stage, fully differential current-mirror amplifier with a PMOS input pair at
vicm. Each side of the pair feeds an NMOS diode, and a cascoded NMOS sink copies it at a ratio of
1 into its output. The PMOS sources are fixed copies of the reference, so the output current is
half the pair's difference current and the only noise besides the pair's comes from one NMOS
load, one NMOS sink and one PMOS source per side. The cell has 56 transistors (50 in the cut
before the class-AB rework, 57 in the first cut).

Class-AB action comes from two rectifiers and two boost chains that sit on the outputs. Each
input device has a slice of a tenth of its width whose drain feeds a rectifier node. A copy of
0.57 times the opposite load and a 0.2 uA bleed pull the node down, so it rises only once the
pair is steered past 0.85/0.15. The rectified current is mirrored 8 times into a PMOS diode,
which drives a source boost on one output, and once more through an NMOS diode into a sink boost
on the other output, each 19 times its diode. Because the slice follows the input voltage
directly, a boost stops within a few nanoseconds of the error entering the dead zone. Every
node of the chain has a bleed, which ends the pulse tails. At rest the copy holds the rectifier
node near 0 V, every device behind it is off, and the chain adds no current and no noise. The
fixed tail carries 19.2 uA, so the main devices keep the 17.5 uA of the cut before.

The CMFB has one degenerated pair per output against vocm, working into a PMOS mirror, and the
error current is integrated on a 4 pF MIM capacitor with a 250 kohm zero resistor. The CMFB
devices supply the part of each sink's current that the fixed source leaves.

Every path from VDD to VSS passes the short-channel header, which is held off in sleep.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | virtual grounds, common mode vicm |
| outp, outn | output | differential output, common mode vocm |
| vocm | input | output common-mode reference |
| ibias | input | 5 uA drawn by the bias block at tt (3.6 uA at ss_cold, 7.5 uA at ff_hot) |
| en | input | high runs the cell, low cuts every branch |
| vdd, vss | supply | |

## Figures

All figures are of the schematic, from `signoff sim signoff/cullalias.toml BENCH --corner X` on
2026-12-23, ota_op, stability and noise at commit 1bb9e5a and ota_ac at commit 3a0c0d6, which
has the same OTA netlist and adds the 0.6 V step and the common-mode excursions. Each bench takes the bias block's own current
and common modes at its corner from a start-up run of the bias cell. Noise is an estimate from
kT/C and .noise.

| Figure | Bench | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|---|
| quiescent current | ota_ac iq_ua | 45.9 uA | 32.7 uA | 69.0 uA | about 45 to 50 uA at tt |
| DC gain, worst over +-0.15 V a side | ota_op gain_min_db | 66.4 dB | 67.2 dB | 60.1 dB | 54 dB, 60 dB at tt |
| worst saturation margin over the swing | ota_op sat_margin_mv | 31.8 mV | 22.8 mV | 22.0 mV | 0 mV |
| output common mode, worst over the swing | ota_op cm_offset_mv | 1.0 mV | 1.2 mV | 1.3 mV | a few mV |
| output common mode at +-0.3 V a side | ota_op cm_overload_mv | 1.6 mV | 7.6 mV | 0.4 mV | |
| unity-gain frequency, integrating-phase load | ota_ac ugf_mhz | 8.2 MHz | 6.5 MHz | 10.6 MHz | 5 MHz at ss_cold |
| 0.3 V step to 0.01 % | ota_ac settle_ns | 481 ns | 618 ns | 316 ns | 800 ns |
| peak output current in the 0.3 V step | ota_ac step_ipeak_ua | 142 uA | 137 uA | 132 uA | |
| largest output common-mode move in the 0.3 V step | ota_ac step_cm_mv | 27.6 mV | 24.5 mV | 32.8 mV | |
| 0.6 V step to 0.01 % | ota_ac settle_large_ns | 319 ns | 697 ns | 267 ns | |
| peak output current in the 0.6 V step | ota_ac large_ipeak_ua | 206 uA | 143 uA | 333 uA | |
| largest output common-mode move in the 0.6 V step | ota_ac large_cm_mv | 21.9 mV | 20.7 mV | 35.1 mV | |
| ADC kick (1 pF a side) | ota_ac kick_mv | 51.7 mV | 50.3 mV | 52.0 mV | |
| error at the ADC's sampling instant | ota_ac kick_error_uv | 1.7 uV | 0.7 uV | 7.3 uV | 30 uV |
| differential phase margin, worst phase | stability dm_pm_deg | 77.9 deg | 80.2 deg | 74.8 deg | 55 deg |
| common-mode phase margin, worst phase | stability cm_pm_deg | 61.8 deg | 62.6 deg | 61.4 deg | 55 deg |
| peak output current, 0.1 V a side overdrive | ota_op ipeak_ua | 493 uA | 375 uA | 873 uA | |
| peak over the cell's quiescent current | ota_op ipeak_ratio | 10.7 | 11.5 | 12.7 | 10 |
| the other output's current over the quiescent current | ota_op ipeak_min_ratio | 8.1 | 8.4 | 10.0 | |
| peak over one output branch's quiescent current | ota_op ipeak_branch_ratio | 57.7 | 61.5 | 68.2 | |
| common-mode settling after en | ota_ac cm_settle_ns | 3.17 us | 3.70 us | 2.32 us | |
| sleep current of the cell | ota_ac ioff_na | 0.23 nA | 0.010 nA | 20.0 nA | nA range |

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
| INT1 white (int1_white_uv) | 45 uV with flicker | 32.1 uV | 28.3 uV | 36.6 uV |
| INT1 flicker (int1_flicker_uv) | | 21.1 uV | 20.2 uV | 22.1 uV |
| INT2 white (int2_white_uv) | 35 uV with flicker | 20.5 uV | 18.0 uV | 23.5 uV |
| INT2 flicker (int2_flicker_uv) | | 11.0 uV | 10.5 uV | 11.5 uV |
| INT3 integrating, white (int3_white_uv) | 35 uV with flicker | 15.4 uV | 13.6 uV | 17.6 uV |
| INT3 integrating, flicker (int3_flicker_uv) | | 10.5 uV | 10.0 uV | 11.0 uV |
| INT3 hold, white (hold3_white_uv) | 35 uV with flicker | 16.3 uV | 14.2 uV | 19.2 uV |
| INT3 hold, flicker (hold3_flicker_uv) | | 10.6 uV | 9.9 uV | 11.4 uV |
| total (noise_uv) | 92 uV, limit 106 uV | 75.1 uV | 66.7 uV | 85.4 uV |
| dynamic range (dr_db) | 67 dB, limit 66 dB | 69.0 dB | 70.1 dB | 67.9 dB |

In the INT1 stage at ff_hot the input pair gives 53 % of the noise power at 300 kHz, the PMOS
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

## Not met or not run

- The peak output current, the figure as ota_op defines it, is 10.7, 11.5 and 12.7 times the
  cell's quiescent current. The sourcing output reaches 8.1, 8.4 and 10.0 times, so the target
  of 10 holds for the sinking output only. The note on the OTA's class-AB boost gives the three
  attempts and why more source current was not kept.
- Mismatch was run on ota_ac at tt alone, with three samples (`--samples 3`, commit 1bb9e5a):
  settling took 406 to 476 ns. The offset of the CMFB rests on its tails (64 um2 in weak
  inversion) and on its mirror (32 um2); the wakeup deck's mismatch row covers the common mode at
  ready.
- Of the whole-circuit decks only tone10k at tt was run with this cell. Wakeup, startup, sleep,
  tone20k, stopband and overload were not rerun, nor tone10k at ss_cold and ff_hot.
- A sustained overdrive with free outputs, where the stronger sink boost would pull the common
  mode down, was not simulated beyond the 0.6 V step.
- The crossings (slow and cold at high supply, fast and hot at low supply) were not run.
- Every figure is of the schematic; the OTA is not drawn yet.
