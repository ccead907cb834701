# OTA: output boosts leaked away the gain at ff_hot

On the outputs the boosts see the full output resistance of the cascoded branches. Held off at
0 V of gate drive, the 0.3 um sink boosts still carried 310 to 400 nA each at ff_hot, with 280 to
320 nS of output conductance, and the lowest DC gain over the swing at ff_hot fell from 63.1 to
54.9 dB against the 54 dB floor.

The sink boosts and their diodes are now 0.18 um long at the same ratio. Short devices of this
kit leak less at low gate drive than 0.3 um ones, so each sink boost carries 80 to 105 nA with 80
to 90 nS, and the gain at ff_hot is 60.1 dB. The PMOS boosts leak about 33 nA with 4 nS and were
left at 0.3 um.

Figures from the ota_op bench at ff_hot (signoff sim, 2026-12-23, commits eba2729 and 1bb9e5a),
and device currents and conductances from a scratch operating-point deck built from its run
folder.
