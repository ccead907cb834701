# OTA benches: gate current lifted the virtual grounds

The ota_ac, stability and noise benches held the virtual grounds at vicm through 1 Gohm. The
192 um2 input devices draw about 120 pA of gate current at ff_hot, which lifted the virtual
grounds to 0.41 V against vicm at 0.30 V, and the OTAs were judged at the wrong input common
mode. In the filter the switched capacitors, near 1 Mohm each, hold the same current to about
0.1 mV. The DC paths are now 10 Mohm (1.2 mV at ff_hot). The noise estimate at ff_hot moved from
85.40 to 85.57 uV.

At ss_cold the settling run's operating point, solved under reltol 1e-6, then fell back to a
transient ramp, and the followers that replace the DC paths after time zero left the virtual
grounds at 0.57 V. That run now allows 1000 Newton iterations for its operating point, which
converges directly; settling at ss_cold went from 657 to 662 ns.

Figures from the noise command at ff_hot and the ota_ac bench at ss_cold (signoff sim,
2026-12-23), before and at commit 515c328.
