# Overload deck: the ss_cold run stops in the co-simulation

The overload deck drives a 20 kHz tone at twice full scale from power-up to 75 us and at full
scale after it, and the post script reads the recovery against the ideal ladder. At tt and
ff_hot it runs through:

| Corner | recovery_us | thd_db | gain_error_db | cm_shift_mv | CPU time |
|---|---|---|---|---|---|
| tt | 45.98 | -85.5 | 0.056 | 42.6 | 381 s |
| ff_hot | 47.98 | -85.4 | 0.054 | 7.7 | 430 s |

At ss_cold the Icarus co-simulation of the sequencer reports a time reversal at 17.0 and 21.0 us,
as in the tone decks, and ngspice then stops with "timestep too small" at 93 us, so signoff voids
the run and overload_recovery is not measured there. The fix is the sequencer view that steps
back with ngspice, which the tone decks wait for too. The deck includes its sequencer view on one
line, so it changes with them.

Up to the stop, the ss_cold run shows the differential peaks of the ideal ladder (0.485, 0.574
and 0.553 V for V1, I2 and V3) while the output common modes of I2 and V3 dip by up to 114 and
97 mV at the tone's peaks, so single outputs reach 0.24 V. At tt the largest dip is 43 mV.
These ss_cold figures come from a voided run and are not a result of the row.

The tone at the passband edge swings I2 and V3 to 96 % and 92 % of twice full scale. V1 reaches
81 %, because its node gain at 20 kHz is 0.78 of its peak.

Runs: overload at tt, ff_hot and ss_cold (`signoff sim`, 2026-12-23, commit 50eef77, CPU time
from /usr/bin/time), the ss_cold figures read from the run folder's overload.dat.

Since then the XSPICE logic view has replaced the co-simulation, and no time reversal is left.
The ss_cold run still stops, at 69 us on a rising clk edge with "cause unrecorded", for the cause
in the note on clock-edge stalls, so overload_recovery stands in signoff/pending as a 'tool:' row
and overload_recovery_limited judged ss_cold with the limited PSP103 build: 45.98 us, THD
-80.1 dB, cm_shift 9.8 mV (whole run of commit 5bb9f45).

With the extracted OTA, placed to the 5 nm grid (whole run of commit 1cdc7bb), the deck runs to
its end at ss_cold under the kit's model: 43.98 us, THD -88.6 dB, cm_shift 12.7 mV. The 'tool:'
row, the stand-in bench and its row were removed.
