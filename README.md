# Cullalias

Cullalias is a hard-macro anti-aliasing filter for the audio channel of a MEMS microphone chip on
IHP SG13G2, built with the 1.2 V sg13_lv devices. It is a third-order elliptic, fully
differential switched-capacitor LDI ladder with a 20 kHz passband, 0 dB passband gain and
500 kHz sampling, and it drives the chip's ADC. The macro sleeps between audio bursts and wakes
within 20 us of its enable.

The OTA is a single-stage, fully differential class-AB amplifier. Adaptive biasing adds the
rectified difference of the input-pair currents to a fixed tail, so large steps get far more
output current than the quiescent bias. Continuous-time common-mode feedback comes from
degenerated sense pairs whose error current is integrated on a compensation capacitor, so the
output common mode sits within 3 mV of vocm. The switches are real sg13_lv devices (transmission gates
where the signal passes, single NMOS at the virtual grounds) and every capacitor is a cap_cmim.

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

The figures below are of the schematic (kit devices with junction areas and estimated wire
loads), worst of tt, ss_cold and ff_hot unless a corner is named. Those marked "signoff run" come
from the whole run of 2026-12-23 on commit 5e425b1, the others from `signoff sim` runs of one
bench and corner on the same day. None of them is extracted or from a model, and noise is an
estimate. That whole run ended SIGNOFF FAIL, because the start-up deck stopped at ss_cold and so
its fault could not be judged. Both now stand in `signoff/pending` with the other unmet,
unmeasured and unbuilt items, and the whole run has not been repeated since.

| Row | Limit | Result | Run |
|---|---|---|---|
| stopband | at least 35 dB at tt | 44.5 dB | stopband, tt, signoff run |
| gain_20k | within 0.5 dB | 0.056 dB at tt; ss_cold and ff_hot stop | tone20k, signoff run |
| gain_10k | within 0.5 dB | 0.002 dB at tt and ff_hot; ss_cold stops | tone10k, signoff run |
| thd | at most -60 dB | -90.3 dB at ff_hot; ss_cold stops | tone10k, signoff run |
| thd_mismatch | at most -60 dB, 5 samples | -91.7 dB | tone10k, tt, signoff run |
| active_current | at most 250 uA at tt | 150 uA | tone10k, tt, signoff run |
| noise | at most 106 uV | 205 uV at ff_hot (estimate) | noise |
| dynamic_range | at least 66 dB | 60.3 dB at ff_hot (estimate) | noise |
| wake_time | at most 20 us | 15.0 us | wakeup |
| wake_cm | at most 10 mV | 2.4 mV at ff_hot | wakeup |
| wake_cm_mismatch | at most 10 mV, 10 samples | 5.0 mV in the five samples that ran through | wakeup, tt, mismatch |
| startup | at most 10 us | 2.3 ns at tt; ss_cold stops in the supply ramp | startup |
| sleep_current | at most 1 uA at ff_hot | 0.38 uA | sleep, ff_hot |
| pm_dm | at least 55 deg | 64.8 deg at ff_hot | stability |
| pm_cm | at least 55 deg | 62.4 deg at ff_hot | stability |
| ota_saturation (own) | at least 0 mV | 21.7 mV at ff_hot | ota_op |
| tgate_ron (own) | at most 5000 ohm | 3318 ohm at ss_cold | tgate |
| sleep_complements (own) | at most 50 mV | 0 mV | clkgen |
| vicm_at_release (own) | at most 1 mV at ss_cold | 0.28 mV in three of four clk phases | wakeup, ss_cold |

The whole-circuit decks often stop in ngspice with "timestep too small" on a clock edge, and
the tone decks at ss_cold also stop on a time reversal in the Icarus co-simulation. The note on
clock-edge stalls in doc/notes lists what was tried. The model, the sequencer's own benches and
flow, the OTA layout and the overload bench are not built yet.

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

The project needs the machine's ngspice 45, Yosys with read_slang, Icarus Verilog 13, the IHP
SG13G2 kit 0.3.0 under `PDK_ROOT` (default `/opt/pdk`), Python 3 with pip, and `signoff`, the
sign-off command of this workplace. `signoff run` ends with one verdict line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Two commands do all the set-up on a fresh machine:

    make sim-tt    # simulate the whole filter at tt with a 10 kHz full-scale tone; prints gain and THD
    make test      # unit tests, then signoff run signoff/cullalias.toml

## Files

| Path | Content |
|---|---|
| spice/ | one block a file: ota, bias, clkgen, tgate, nswitch, integrator, cullalias; ladder_caps (generated by scripts/design_ladder.py); the sequencer's gate netlist (generated by `make sequencer`) and its co-simulation view |
| rtl/sequencer.sv | wake-up sequencer |
| scripts/ | ladder design script, gate netlist writer |
| benches/ | ngspice decks, the tone measurement and the noise estimate |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code; tests/faults holds the planted faults |
| doc/ | design review table and notes on design failures |
