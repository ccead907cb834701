# OTA: a large CMFB mirror cut the common-mode margin

The CMFB mirror was enlarged to 128 um2 a device to keep its mismatch out of the output common
mode. Its 2 pF put a pole near 1.4 MHz into the common-mode loop, and the margin fell to 25 deg
(INT3 in its hold phase, tt). A larger integrating capacitor helped only partly, and a larger
zero resistor made it worse by raising the loop's high-frequency gain.

The mirror is now 32 um2 a device, its pole above 5 MHz, and the loop has 4 pF with 250 kohm.
The worst common-mode margin is 61.9, 62.7 and 60.5 deg at tt, ss_cold and ff_hot. CMFB output
devices at exactly the mirror's current density gave offsets of 0.2 to 0.7 mV instead of 1.2 to
2.1 mV, but only 56.8 deg at ff_hot, so they stay at one finger of the mirror.

Figures from the stability bench (signoff sim, 2026-12-23); the first on the working copy before
commit c13f342, the final ones at commit 515c328.
