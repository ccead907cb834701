# Integrators: the three OTAs rang together in p2

In the first whole-filter run at tt the outputs rang during p2, when V1 and V3 hold with a
feedback factor near 0.8 and INT3 has little more than its wiring as load. The OTAs are single
stage, so their output capacitance sets the dominant pole, and under 3 pF of load the hold-phase
loops had too little margin once the coupling capacitors CB13 and CB31 tied them together. Each
integrator now carries 0.5 pF a side (cap_cmim, 18 um) on its outputs, and the stability bench
holds the same load.

Seen in the tone10k deck at tt (signoff sim); margins from the stability bench.
