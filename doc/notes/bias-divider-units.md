# Bias: the reset leg lost its ratio in whole units

Drawn as unit rppd segments (0.5 by 3.4 um, 1.87 kohm at tt), the divider keeps its ratios
exactly. The top section is 39 units and the PMOS switch, which stays within 11 % of a unit at
every corner, so vocm and vicm sit at 40/80 and 18/80 of the supply as before. The reset leg, a
third of the divider, did not. Its sections rounded to 13, 7 and 6 units against 13.3, 7.3 and
6.0, and the switches had to make up the rest, the largest an NMOS of about 0.8 kohm in the
middle section, at vicm, where its gate drive is lowest. That switch moves by a third over the
corners, so the taps stepped when the leg opened at the release:

| Corner | vicm step | vocm step |
|---|---|---|
| tt | -0.20 mV | 1.17 mV |
| ss_cold | -1.12 mV | 3.49 mV |
| ff_hot | 0.57 mV | 0.15 mV |

The vicm step lands in vicm_at_release, which allows 1 mV at ss_cold.

The leg is now half the divider, 20, 11 and 9 units in the divider's own ratio, with switches of
0.46, 0.28 and 0.21 kohm (PMOS 16 um, NMOS 4 and 3 um). Each of its sections then tracks the
divider's, and the steps are at most 0.34 mV on vicm and 0.17 mV on vocm. Worked by hand from
the unit's and each switch's resistance at the three corners (ngspice operating points), with
switch widths from 1 to 16 um, the best leg of 26 units (a third) left 1.09 mV, none from 25 to 34
units came under 0.9 mV, and 40 units came to 0.30 mV.

What moved against the divider of continuous lengths:

| Figure | Before | Now |
|---|---|---|
| divider, with its switch, at tt | 150.1 kohm | 149.3 kohm |
| reset leg, with its switches, at tt | 50 kohm | 75.6 kohm |
| vicm over vdd, tt, ss_cold, ff_hot | 0.2250, 0.2253, 0.2248 | 0.2250, 0.2253, 0.2249 |
| vocm less vdd/2, tt, ss_cold, ff_hot | 0.10, 0.76, -0.35 mV | 0.10, 0.76, -0.27 mV |
| largest vicm step at the release | 0.38 mV | 0.34 mV |
| vicm within 1 mV after en, 94 pF, ss_cold | 3.7 us | 5.0 us |
| sleep current of the block at ff_hot | 22.1 nA | 24.1 nA |

The taps charge the 94 pF of the virtual grounds more slowly, because the leg is larger, but the
wake-up sequence gives vicm until 10 us, and the OTAs' kick at 3 us still settles before the
release (0.23 mV off its final value at ss_cold, 0.38 mV before).

Figures from `signoff sim signoff/cullalias.toml bias_op` at each corner on the working copy of
commit d7c74db, before and with the first unit cut, and from `signoff sim signoff/bias.toml
bias_op` on the extraction at commit f4b693c, 2026-12-24.
