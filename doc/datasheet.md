# Cullalias datasheet

Cullalias is an anti-aliasing filter macro for the audio channel of a MEMS microphone chip on
IHP SG13G2, with the 1.2 V sg13_lv devices. It is a third-order elliptic, fully differential
switched-capacitor LDI ladder clocked at 500 kHz, with a 20 kHz passband designed for 0.1 dB of
ripple, 0 dB passband gain and a transmission zero at 80.9 kHz. It drives the chip's ADC, sleeps
between audio bursts and is ready within 20 us of its enable.

Each of the three integrators uses the same single-stage, fully differential class-AB OTA with
continuous-time common-mode feedback, drawn and extracted (layout below). The bias, the
bottom-plate switch network and the two-phase non-overlap generator are transistor schematics, and
a SystemVerilog sequencer starts the bias, holds the integrators in reset and raises ready. Nothing
is trimmed.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| clk | input | 500 kHz, 50 +-5 % duty, 5 ns edges |
| en | input | asynchronous enable, low puts the macro to sleep. It must be low while vdd rises and for two clk periods after |
| inp, inn | input | differential input, common mode vdd/2 +-50 mV from a source of at most 1 kohm, 0.6 Vpp differential full scale |
| outp, outn | output | differential output at vdd/2, valid at the end of each clk low half, where the ADC's 1 pF a side samples it |
| ready | output | high once the output is valid after wake-up |

## Operating conditions

| Parameter | Range |
|---|---|
| supply | 1.14 to 1.32 V |
| temperature | -20 to 85 C |
| corners simulated | tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, resistors and capacitors wcs), ff_hot (ff, 1.32 V, 85 C, bcs) |
| load | ADC sampling 1 pF a side on the output's hold phase |

## Wake-up

en high starts the bias at once and holds the integrators in reset while a two-flop synchroniser
starts a counter on clk. The phase generator runs from the synchroniser's output, so the sampling
capacitors are cleared during the reset too. The reset is released at count 3 and ready rises at
count 5, two clock periods later, so the output has run through whole filter cycles before it is
called valid. ready also waits for the release, which keeps that order from any start state. en
low returns the macro to sleep at once, and the kit's clock-gating cell stops the sequencer's
flops. en must be low while vdd rises and for two clk periods after.

| Step after en rises | Time |
|---|---|
| bias reference out of its zero-current state | 9.6 ns at ss_cold, and within 9.3 ns in each of 40 mismatch samples of the bias at ss_cold (`.ci/run` of c3f9baa) |
| integrators released | about 11 us, two clock periods before ready |
| ready | 15.0 us, 20 us at most |

![Wake-up at tt](plots/wakeup.png)

## Results

All figures come from the `.ci/run` of 2026-12-24 on commit 398d3fe, the worst over tt, ss_cold
and ff_hot and over every mismatch sample unless a corner is named. "Circuit" is the whole filter
in ngspice with the OTA extracted from its layout and the other blocks as schematics with
estimated wire loads. "OTA, extracted" is the OTA's own bench on its extraction. "Model" is the
real-number model with the capacitors of the netlist and the OTA's figures at the same corner.
Noise and dynamic range are estimates from kT/C and the OTAs' .noise.

| Row | Limit | Worst | Margin | Made by |
|---|---|---|---|---|
| gain at 10 kHz, distance from the ideal | at most 0.5 dB | 0.016 dB at ff_hot | 0.484 dB | circuit |
| gain at 20 kHz, distance from the ideal | at most 0.5 dB | 0.060 dB at ss_cold | 0.440 dB | circuit, limited PSP103 at ss_cold |
| attenuation at 100 kHz | at least 35 dB at tt | 44.5 dB | 9.5 dB | circuit |
| passband, 20 Hz to 20 kHz, distance from 0 dB | at most 0.5 dB | 0.115 dB at ff_hot (9.5 kHz) | 0.385 dB | model |
| model against circuit, gain at 10 kHz | at most 0.2 dB | 0.0013 dB at ss_cold | 0.199 dB | model and circuit |
| THD, 0.6 Vpp at 10 kHz | at most -60 dB | -86.2 dB at ss_cold | 26.2 dB | circuit, limited PSP103 at ss_cold |
| THD under mismatch, 5 samples | at most -60 dB | -104.7 dB | 44.7 dB | circuit, tt |
| THD, stretch goal | at most -70 dB at tt | -106.3 dB | 36.3 dB | circuit |
| in-band noise | at most 106 uV | 86.6 uV at ff_hot | 19.4 uV | estimate |
| dynamic range at 0.6 Vpp | at least 66 dB | 67.8 dB at ff_hot | 1.8 dB | estimate |
| wake-up, en to ready | at most 20 us | 15.0 us | 5.0 us | circuit |
| OTA output common mode at ready | within 10 mV | 1.43 mV at ff_hot | 8.6 mV | circuit |
| the same under mismatch, 10 samples | within 10 mV | 7.61 mV | 2.4 mV | circuit, tt |
| bias start-up after en | at most 10 us | 9.6 ns at ss_cold (run of c3f9baa) | 10.0 us | circuit |
| power-down current | at most 1 uA at ff_hot | 0.446 uA | 0.554 uA | circuit |
| active current with a full-scale tone | at most 250 uA at tt | 153 uA | 97 uA | circuit |
| OTA differential phase margin, real loads | at least 55 deg | 71.4 deg at ff_hot | 16.4 deg | OTA, extracted |
| OTA common-mode phase margin, real loads | at least 55 deg | 58.8 deg at ff_hot | 3.8 deg | OTA, extracted |
| sequencer testbench failures | none | 0 | | logic |
| unknown outputs after reset | none | 0 | | logic |
| routed sequencer, DRC and antenna violations | none | 0 | | routed layout |
| routed sequencer, setup slack with 5 % derate | at least 0 ns | 1199 ns (slow) | 1199 ns | routed layout |
| routed sequencer, hold slack with 5 % derate | at least 0 ns | 0.123 ns (fast) | 0.123 ns | routed layout |

At ss_cold the 10 and 20 kHz tone decks stop on a clock edge under the kit's PSP103 model, which
has no Newton limiting. There the same decks are run with a build of the kit's own PSP103 source
with limiting added, whose device figures agree with the kit's to 6 digits. At tt and ff_hot the
gain at 10 kHz is 0.001 and 0.016 dB from the ideal, and THD is -106.3 and -100.8 dB. The model
bench runs its 10 kHz comparison with the limited build at every corner.

The OTA's own figures are in the OTA document. One target is missed: its sourcing output reaches
9.1 times the quiescent current at tt (9.6 at ss_cold, 10.3 at ff_hot) against 10. The clk and en
edges of 5 ns are 3.0 ns from 20 % to 80 %, which is 0.49 ns over the standard cells' 2.51 ns
transition limit at the sequencer's first cells. Both stand in the pending list.

| Model parameter at the corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA DC gain | 66.4 dB | 67.1 dB | 60.5 dB |
| OTA transconductance | 298 uS | 263 uS | 342 uS |
| OTA peak output current | 182 uA | 148 uA | 279 uA |
| gain at 10 kHz, model | -0.0987 dB | -0.0975 dB | -0.1138 dB |
| gain at 10 kHz, circuit | -0.0983 dB | -0.0962 dB | -0.1150 dB |

In the model's fine response at tt (`make records` at commit dcf8c7c) the passband stays within -0.1 and +0.04 dB,
and the stopband from 70.4 kHz reaches 38.2 dB at 71 kHz and 39.9 dB near 150 kHz, where the
analog prototype gives 40 dB. THD at full scale is -107 dB, and the model clips between 1.4 and
1.6 Vpp of input.

## Curves

The curves were drawn by `make plots` at commit dcf8c7c, from the model's records and from the
noise and wakeup benches run then.

Frequency response of the model at tt against the analog prototype (`make records`):

![Response](plots/response.png)

THD at 10 kHz against input level, model at tt (`make records`). The model's distortion comes
from the OTA's gain over the output swing and from clipping 0.25 V from each rail.

![THD against level](plots/thd.png)

In-band noise terms of the estimate at each corner (noise bench):

![Noise terms](plots/noise.png)

Layout of the OTA with its CMFB, 178.2 by 196.1 um:

![OTA layout](ota_layout.png)

## Model

model/cullalias_model.sv is a real-number SystemVerilog model with the macro's ports (real inp,
inn, outp and outn). It solves the ladder's charge balance at each virtual ground once a phase,
with each OTA's DC gain falling over the output swing, a settling error from its transconductance,
feedback factor and load, slew at its peak current, and clipping. It contains rtl/sequencer.sv,
so its wake-up and ready follow the logic exactly. Its defaults are the tt figures of the
extracted OTA and the drawn capacitors. The model bench overrides them at each corner with the
capacitors of the netlist and the OTA's block benches, and model/example_bench.sv shows it in a
chip-level testbench.
