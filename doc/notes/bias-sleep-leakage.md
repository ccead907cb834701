# Bias: sleep leakage of short PMOS switches

The first cut leaked 46 to 64 nA at ff_hot, mostly through short PMOS switches (4.3 nA/um at
L = 0.13 um) and 8 um sink cascodes. The switches are now L = 0.5 um PMOS (0.33 nA/um) and the
cascodes 2 um wide, for 22 nA. Note that the NMOS leak more as L grows here (1.9 nA/um at
0.13 um, 13 nA/um at 0.5 um), while the PMOS leak less.

Figures from the bias_op bench at tt, ss_cold and ff_hot, first bias cut (signoff sim).
