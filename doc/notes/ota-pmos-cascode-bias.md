# OTA: PMOS cascode bias did not track the sources

The PMOS cascodes first took their gates from a W/L 1/8 diode. Its Vsg rose by 65 mV from
ss_cold to ff_hot while the cascodes' Vsg fell by 90 mV, so the sources had 0.23 V at ss_cold and
0.35 to 0.38 V at ff_hot where they needed 0.17 and 0.27 V. At ff_hot the cascode then left saturation at
the top of the swing (-41 mV, and still -8 mV with a narrower diode). Tying the cascode gates
straight to the mirror gates tracked well but left the sources 36 to 44 mV short of Vdsat.

The reference current now crosses 16 kohm of rppd, and the cascodes take their gates below it.
The drop grows with the bias current from 60 mV at ss_cold to 110 mV at ff_hot, as the sources'
Vdsat does, and it saves the cascode bias branch. The worst saturation margins over the swing are
31.5, 22.6 and 20.5 mV at tt, ss_cold and ff_hot.

Figures from the ota_op bench (signoff sim, 2026-12-23); the failures on the working copy before
commit c13f342, the final margins at commit 515c328.
