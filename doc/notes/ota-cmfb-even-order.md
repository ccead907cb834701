# OTA: one sense pair for both outputs bent the common mode

A cheaper CMFB weighed both outputs against one double reference device, each output through
its own degeneration resistor. The sense devices' Vgs curvature does not cancel in that
arrangement, so a differential swing read as a common-mode rise. Over +-0.15 V a side the output
common mode moved 6.1, 9.8 and 3.2 mV at tt, ss_cold and ff_hot, and at +-0.3 V a side 42, 103
and 7 mV.

Each output now has its own degenerated pair against vocm. A differential swing drives the two
pairs in opposite directions, and the odd transfer of a pair cancels in their sum. The worst
offsets are 1.2, 1.3 and 2.1 mV over the swing and 1.7, 7.7 and 0.1 mV at +-0.3 V a side.

Figures from the ota_op bench at tt, ss_cold and ff_hot (signoff sim, 2026-12-23); the first set
on the working copy before commit c13f342, the second at commit 515c328.
