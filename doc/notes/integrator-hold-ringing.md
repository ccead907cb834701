# Integrators: the three OTAs rang together in p2

In the first whole-filter run at tt the outputs rang during p2, when V1 and V3 hold with a
feedback factor near 0.8 and INT3 has little more than its wiring as load. The OTAs are single
stage, so their output capacitance sets the dominant pole, and with only the wiring as load the
hold-phase loops had too little margin once the coupling capacitors CB13 and CB31 tied them
together. Each integrator was then given 0.5 pF a side (cap_cmim, 18 um) on its outputs, which
stopped the ringing.

The load is now 2.5 pF a side (cap_cmim, 40.7 um), raised for noise when the OTA was redesigned
(note "Noise: the OTAs took more than their share"): an OTA's sampled white noise falls with its
load. The stability bench holds the same 2.5 pF on every OTA in both phases, and its rows pm_dm
and pm_cm judge the hold-phase loops with it.

Seen in the tone10k deck at tt (signoff sim); margins from the stability bench.
