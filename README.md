# Cullalias

Cullalias is a hard-macro anti-aliasing filter for the audio channel of a MEMS microphone chip on
IHP SG13G2, built with the 1.2 V sg13_lv devices. It is a third-order elliptic, fully
differential switched-capacitor LDI ladder with a 20 kHz passband, 0 dB passband gain and
500 kHz sampling, and it drives the chip's ADC. The macro sleeps between audio bursts and wakes
within 20 us of its enable.

The OTA is a single-stage, fully differential current-mirror amplifier with a PMOS input pair,
NMOS mirrors copying the pair's current into the outputs at a ratio of 1, and fixed PMOS sources,
so its noise is mostly the input pair's. Class-AB action comes from adaptive biasing: a slice of
each input device feeds a rectifier, which only conducts once the pair is steered far from
balance and then drives push-pull boost devices on the outputs, so a large step gets about ten
times the quiescent current and the cell draws no extra current or noise at rest. Continuous-time
common-mode feedback comes from degenerated sense pairs whose error current is integrated on a
compensation capacitor, so the output common mode sits within 1 mV of vocm over the swing. The
switches are real sg13_lv devices (transmission gates where the signal passes, single NMOS at
the virtual grounds) and every capacitor is a cap_cmim. The OTA is drawn in Magic (layout/ota.tcl)
and signed off on its own, and every deck of the filter simulates its extraction. The OTA
document in doc/ gives the OTA's own figures and its layout.

```
            clk   en                                   ready
             |     |                                     ^
          +--v-----v--+  bias_en, int_rst, run           |
          | sequencer |-------------------------------+--+
          +-----------+                               |
             |                                        v
          +--v-----+  p1 p1d p2 p2d (+ bar)     +----------+  ibias x3, vocm, vicm
          | clkgen |------------------------+   |   bias   |------------------+
          +--------+                        |   +----------+                  |
                                            v                                 v
 inp/inn --> [Cin] --> INT1 (V1) --> [C12] --> INT2 (I2) --> [C23] --> INT3 (V3) --> outp/outn
               ^        |   ^   <-- [C21] <--      |     <-- [C32] <--   |   |
               +-[C11]--+   +--------------[CB13, CB31]------------------+   +-[C33]
```

## Results

The figures below are of the whole circuit with the OTA as extracted from its layout (Magic's
capacitance, fingers merged) and every other block as a schematic (kit devices with junction
areas and estimated wire loads), worst of tt, ss_cold and ff_hot and of every mismatch sample
unless a corner is named. signoff reports these rows as met "on the schematic", because the
other blocks have no layout. passband and model_match come from the real-number model, and
the sequencer's rows from logic simulation and its routed layout. All come from one whole run,
the `.ci/run` of 2026-12-24 on a clean clone of commit 398d3fe with an empty HOME (exit 0, 141.8
CPU-minutes and 29.9 minutes of wall time on 8 cores by /usr/bin/time). Noise is an estimate from
kT/C and the OTAs' .noise. In that run `signoff run signoff/ota.toml` ended SIGNOFF PASS and
`signoff run signoff/cullalias.toml` ended SIGNOFF OPEN: every item still open stands in
`signoff/pending`. The datasheet in doc/ gives the same rows with their margins and curves.

Under the kit's PSP103 the tone10k and tone20k decks stop at ss_cold on a clock edge (note on
clock-edge stalls in doc/notes), so gain_10k, gain_20k and thd are judged there by rows of our
own that run the same decks with the limited build of the kit's own PSP103 ("limited" below),
and their own rows stand in `signoff/pending` with a reason that starts with 'tool:'.

| Row | Limit | Result | Bench |
|---|---|---|---|
| gain_10k | within 0.5 dB | 0.016 dB at ff_hot; 0.0030 dB at ss_cold, limited | tone10k, tone10k_limited |
| gain_20k | within 0.5 dB | 0.058 dB at tt; 0.060 dB at ss_cold, limited | tone20k, tone20k_limited |
| stopband | at least 35 dB at tt | 44.5 dB | stopband |
| passband (model) | within 0.5 dB, 20 Hz to 20 kHz | 0.115 dB at ff_hot, at 9.5 kHz | model |
| model_match (model against transistors) | at most 0.2 dB at 10 kHz | 0.0013 dB at ss_cold | model |
| thd | at most -60 dB | -100.8 dB at ff_hot; -86.2 dB at ss_cold, limited | tone10k, tone10k_limited |
| thd_mismatch | at most -60 dB, 5 samples | -104.7 dB | tone10k, tt |
| thd_stretch | at most -70 dB at tt | -106.3 dB | tone10k |
| noise | at most 106 uV | 86.6 uV at ff_hot (kT/C 62.0, INT1 38.1 white and 22.2 flicker) | noise |
| dynamic_range | at least 66 dB | 67.8 dB at ff_hot | noise |
| wake_time | at most 20 us | 15.0 us | wakeup |
| wake_cm | at most 10 mV | 1.43 mV at ff_hot | wakeup |
| wake_cm_mismatch | at most 10 mV, 10 samples | 7.61 mV in sample 10; 1.0 to 6.64 mV in the others | wakeup, tt |
| startup | at most 10 us | 9.6 ns at ss_cold in the `.ci/run` of c3f9baa; there each of 40 mismatch samples of the bias at ss_cold starts within 9.3 ns and holds at least 3.08 uA | startup; bias_op (bias_current_low_mismatch) |
| sleep_current | at most 1 uA at ff_hot | 0.44 uA | sleep |
| active_current | at most 250 uA at tt | 153 uA | tone10k |
| pm_dm | at least 55 deg | 71.4 deg at ff_hot | stability |
| pm_cm | at least 55 deg | 58.8 deg at ff_hot | stability |
| phase_margin (OTA configuration) | at least 55 deg | 58.8 deg at ff_hot | stability in signoff/ota.toml |
| output_cap_match (own, OTA configuration) | at most 5 % | 3.71 % (outp 131.8 fF, outn 127.0 fF) | net_caps |
| input_cap_match (own, OTA configuration) | at most 5 % | 3.07 % (inp 121.8 fF, inn 125.6 fF) | net_caps |
| overload_recovery (own) | at most 120 us | 50.0 us at ff_hot (44.0 us at ss_cold) | overload |
| ota_peak_current (own) | at least 10 times the quiescent current | 9.1 at tt, missed (sourcing output; pending) | ota_op |
| ota_saturation (own) | at least 0 mV | 23.9 mV at ff_hot; 16.7 mV at ff_hot and 1.14 V | ota_op |
| ota_dc_gain (own) | at least 54 dB | 60.3 dB at ff_hot | ota_op |
| ota_cm_offset (own) | at most 5 mV | 0.93 mV at ss_cold | ota_op |
| ota_settling (own) | at most 800 ns | 616 ns at ss_cold | ota_ac |
| ota_adc_kick (own) | at most 30 uV | 4.1 uV at ff_hot | ota_ac |
| vicm_at_release (own) | at most 1 mV at ss_cold | 0.26 mV, en at four clk phases | wakeup |
| tgate_ron (own) | at most 5000 ohm | 3318 ohm at ss_cold | tgate |
| sleep_complements (own) | at most 50 mV | 0 mV | clkgen |
| sequencer_bench | no failure | 0 failures | sequencer |
| sequencer_reset | no unknown output | 0 unknowns | sequencer |
| flow_violations | none | 0 router DRC and antenna violations | flow |
| flow_setup | at least 0 ns | 1199 ns (slow corner) | flow |
| flow_hold | at least 0 ns | 0.123 ns (fast corner) | flow |

Four planted faults are caught. no_startup (the bias reference without its start-up devices)
leaves the reference off at ss_cold. ladder_ratio (the I2-into-V1 capacitors entered with the
size of the V1-into-I2 ones) moves the model's passband by 1.9 dB. early_ready (ready decoded from
the release's count range) fails the sequencer's testbench. The layout fault crossed_load (one
unit of an NMOS load wired to the other side) fails LVS in signoff/ota.toml. The OTA cell is 178.2
by 196.1 um. The OTA's sourcing peak current is 9.1 times its quiescent current at tt against a
target of 10, and the clk and en edges are 0.49 ns slower than the cells' Liberty limit
(`signoff/pending`). The table of each bench's time in doc/ comes from the same run, and the
datasheet, the OTA document, the crossing results and the notes in doc/notes give the rest.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V, -20 to 85 C |
| clk | input | 500 kHz, 50 +-5 % duty, 5 ns edges |
| en | input | asynchronous enable; low puts the macro to sleep. It must be low while vdd rises and for two clk periods after |
| inp, inn | input | differential audio input, common mode vdd/2 +-50 mV, 0.6 Vpp differential full scale |
| outp, outn | output | differential output, valid at the end of p2 (clk low), the output integrator's hold phase; the ADC's 1 pF a side samples on that phase |
| ready | output | high once the output is valid after wake-up |

## Using it

The project needs the machine's ngspice 45, OpenVAF (openvaf-r, for the limited PSP103 build),
Yosys with read_slang, Icarus Verilog 13, Magic 8.3, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME` (default `/opt/orfs/flow`) and KLayout, the IHP SG13G2 kit 0.3.0 under `PDK_ROOT`
(default `/opt/pdk`), Python 3 with pip (KLayout's Python module comes from requirements.txt),
and `signoff`, the sign-off command of this workplace. `signoff run` ends with one verdict line,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

    make sim-tt    # simulate the whole filter at tt with a 10 kHz full-scale tone; prints gain and THD
    make test      # unit tests, then signoff run of the OTA, tgate, nswitch, inbuf and the whole filter

`make layout` draws the OTA, tgate, nswitch and inbuf into build/gds, `make extract` extracts them with
their fingers merged (build/extracted/NAME_merged.spice, which each block's own configuration and
the whole filter's simulate), and `make doc/NAME_layout.png` redraws the committed picture of a
layout. `make crossings` runs
each block's shortest bench at the crossing corners, outside CI. `make flow` takes the sequencer
through the kit's stock OpenROAD flow into build/flow. `make records` writes the model's long
records (doc/records: the fine response, and THD against level), and `make plots` redraws the
datasheet's curves in doc/plots from them and from the noise and wakeup benches.

The model (model/cullalias_model.sv) has the macro's ports with real-valued inp, inn, outp and
outn, so it can stand in for the macro in a chip-level SystemVerilog testbench.
model/example_bench.sv is a short example. Compile it in Icarus with -g2012 -gspecify, together
with rtl/sequencer.sv and the kit's sg13g2_stdcell.v and sg13g2_udp.v, for the clock-gating cell.

## Files

| Path | Content |
|---|---|
| spice/ | one block a file: ota, bias, clkgen, tgate, nswitch, inbuf, integrator, cullalias; ladder_caps (generated by scripts/design_ladder.py); the sequencer's gate netlist and its XSPICE logic view (both generated from rtl/sequencer.sv by `make sequencer`) |
| rtl/sequencer.sv | wake-up sequencer |
| model/ | the filter's real-number model and an example chip-level testbench |
| flow/ | the sequencer's place-and-route script on the kit's stock OpenROAD flow, its configuration and constraints |
| layout/ | the layouts of the OTA, tgate, nswitch and inbuf (the input buffer of clk and en), drawn with the kit's Magic device generators (`make layout`), and the placement procedures that they share |
| scripts/ | ladder design script, gate netlist and logic view writers, the EXTBlock and finger-merging steps of the layout, the layout picture, the model's long records and the datasheet's curves |
| sim/ | the patch that adds Newton limiting to a copy of the kit's PSP103 (`make psp103`) |
| crossings/ | the crossing-corner runs outside CI (`make crossings`, results in doc/crossings.md) |
| benches/ | ngspice decks, the tone and overload measurements, the noise estimate, the matched-net capacitance of the extracted OTA, the runner of the stand-in benches with the limited PSP103, the model bench, and the sequencer's self-checking testbench and reset test |
| signoff/ | sign-off configurations of the filter (cullalias.toml) and of the drawn blocks (ota.toml, tgate.toml, nswitch.toml, inbuf.toml), the locked limits and the pending list |
| tests/ | unit tests of the measurement code and the build steps; tests/cases holds the test inputs written here (among them the reduced case of the clock-edge stop), tests/faults the planted faults |
| doc/ | datasheet with its curves (plots/, made by `make plots`) and the model's records (records/, made by `make records`), design review table, the OTA's and the bias's figures, the layout pictures of the OTA, tgate, nswitch and inbuf (NAME_layout.png, made by scripts/layout_png.py), the crossing results, the CPU time of each bench and notes on design failures |
