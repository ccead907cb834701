# Stability bench: slow operating points with six OTAs

Six OTAs starting cold fell into gmin or source stepping on every analysis, up to 39 s of CPU at
ff_hot. Rough .nodeset levels inside the bench's stage subcircuit let each operating point
converge directly, in 4 to 6 s a corner.

Figures from the stability bench at tt and ff_hot (signoff sim).
