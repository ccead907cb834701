# OTA: class-AB peak current

The target is a peak output current of ten times the cell's quiescent current, read by ota_op
with both outputs held at vocm and 0.1 V a side of overdrive. The cut of commit 8cd9296 reached
0.94 to 1.43 times. Its boosts sat behind the output cascodes, which capped their current, and
its adaptive tail sank on one output with nothing to match it on the other. Widening its boosts
five times gave 3.3 times at tt, but the output common mode fell 240 mV during a step and
settling took 1281 ns.

A boost that sits outside the OTA's linear range works as a relay with a dead zone. It must stop
before the charge that it delivers after the error enters the dead zone carries the output past
the far edge of the dead zone, or the other side's boost fires and the two take turns. With the
integrating-phase load of about 4.6 pF a side and a feedback factor near 0.5, an edge at 60 mV of
input error leaves roughly 0.3 pC a side. A 450 uA boost must therefore stop within about a
nanosecond, and every node of the chain adds to that delay.

## Attempts

Every figure is from `signoff sim signoff/cullalias.toml BENCH --corner X` on 2026-12-23.
Attempts 1 and 2 ran on working copies of commit 8cd9296 with their OTA netlists in place, and
attempt 3 is the cell at commit 1bb9e5a (ota_ac at 3a0c0d6, same netlist). The ota_ac run ends
2.1 us after the step, so a settling time of 2000 ns means that the output never settled.

| Attempt | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | ota_op ipeak_ratio | 17.0 | 18.6 | 15.1 |
| 1 | ota_ac settle_ns | 2000 | 2000 | 2000 |
| 1 | ota_ac step_ipeak_ua | 946 | 891 | 1411 |
| 1 | ota_op gain_min_db | 66.0 | 67.2 | 50.6 |
| 2 | ota_op ipeak_ratio | 13.2 | 11.3 | 17.9 |
| 2 | ota_ac settle_ns | 2000 | 2000 | 2000 |
| 2 | ota_ac step_ipeak_ua | 313 | 199 | 760 |
| 2 | ota_op gain_min_db | 66.2 | 67.2 | 56.4 |
| 3 | ota_op ipeak_ratio | 10.7 | 11.5 | 12.7 |
| 3 | ota_op ipeak_min_ratio | 8.1 | 8.4 | 10.0 |
| 3 | ota_ac settle_ns | 481 | 618 | 316 |
| 3 | ota_ac settle_large_ns | 319 | 697 | 267 |
| 3 | ota_ac step_ipeak_ua | 142 | 137 | 132 |
| 3 | ota_op gain_min_db | 66.4 | 67.2 | 60.1 |

Attempt 1 kept the old rectifiers (a fixed reference less a copy of the other side's load) and
put the boosts straight on the outputs, a matched push-pull in which one rectified current feeds
an NMOS sink and, through a PMOS diode of ratio 1, a PMOS source. The copy ratio was doubled to
widen the dead zone. The boosts reached 17 times statically but fell into a relaxation
oscillation of about 0.6 V in every step, and the ADC kick error grew to 0.6 to 0.9 V. In a
scratch transient deck built from the ota_ac run folder at tt the common mode also fell 200 mV. The delay
came from the copy. A boost ends only when the other side's load node climbs back out of cutoff,
which takes several nanoseconds, while at 400 uA the output crosses the whole dead zone in about
one.

Attempt 2 replaced the fixed reference by slices of the input devices, a fifth of their width,
so that the rectifier node follows the input voltage directly. The copy and a 1.2 uA bleed
(three fingers of 3.8 um) pull the node down, and the chain sources through one PMOS diode and
sinks through a further NMOS diode. In a scratch deck at tt with the bleed as one 11.4 um
finger, the 0.3 V step settled in 441 ns, but ff_hot oscillated at every step size from 0.3 to
0.6 V. With the bleed in three fingers the signoff runs oscillated at all three corners. The
rectified current is the difference of two comparable currents, and its spread over the corners
(2.6 times from tt to ff_hot against 1.5 times for the quiescent current) made the ff_hot boost
too strong wherever tt was right.

Attempt 3 is the cell. The slices are a tenth of the input devices and the rectifier bleed is
0.2 uA, so the rectified current follows the slice over the corners. Each node of the chain has
its own bleed, and the gain of the chain was raised only until the 0.3 to 0.6 V steps of scratch
decks still settled at every corner. The signoff runs meet every other figure of the OTA (see the
OTA document). In the scratch decks, taking out the rectifier bleed or the bleed on the sink's
drive node turned the steps into relaxation or left tails that took 1.0 to 1.4 us to settle.

## Result

The peak figure of ota_op, the larger of the two output currents, is 10.7, 11.5 and 12.7 times
the quiescent current at tt, ss_cold and ff_hot. The sourcing output gets 8.1, 8.4 and 10.0
times. The sink boosts are deliberately stronger (see the note on the boost's common mode), and
raising the source boosts to match them raised the differential drive. In scratch decks that
pushed the common mode 120 to 140 mV up in the 0.3 V step and stopped the step at tt from
settling. The target of ten therefore holds on the sinking output only, and at tt with a margin
of 7 %. In the 0.3 V step itself the boosts reach 132 to 142 uA, against 24 to 51 uA for the cut
of commit 8cd9296, and the 0.6 V step settles 1.7 to 2.6 times faster than in that cut.

The static ratio grows towards ff_hot because the main input device of the steered side goes
into triode at full overdrive, so its slice takes a larger share of the tail. The stability limit
is set at ff_hot, which is why the figure at tt stays close to ten.
