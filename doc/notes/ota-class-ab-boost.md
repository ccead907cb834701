# OTA: class-AB peak current short of ten times quiescent

The target is a peak output current of ten times the cell's quiescent current. The NMOS loads run
at gm/Id 8 to 14 for noise, so their Vgs leaves the input pair no room to carry much more than
twice its quiescent current, and the adaptive tail alone gives 16 uA at tt, 0.34 times the cell's
47.7 uA. Boost devices that the rectifiers drive only outside their dead zone raise it without
adding quiescent current or noise:

| Boost, times the rectified current | Peak at tt | Ratio to the cell | Settling at tt | ADC kick error at tt |
|---|---|---|---|---|
| none | 16 uA | 0.34 | 401 ns | 2.7 uV |
| 20 | 53 uA | 1.12 | 429 ns | 2.4 uV |
| 100 | 158 uA | 3.31 | 1281 ns | 75 uV |

At 100 times the boosts slewed the outputs faster than the loop could stop them. The output
common mode fell by 240 mV during the step and the CMFB took about a microsecond to bring it back. The
cell keeps the boost of 20, so the ratio stays at 0.94 to 1.43 over the corners (5.2 to 7.9 times
the quiescent current of one output branch), and the target is not met.

Figures from the ota_op and ota_ac benches at tt (signoff sim, 2026-12-23) on working copies of
commit 9b5090b with the boost devices removed or widened five times.
