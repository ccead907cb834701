# OTA: the MOS compensation capacitor stalled the whole-circuit transient

With the integrating CMFB compensated by a PMOS capacitor (40 um by 10 um to vdd_on), the
wakeup deck stopped at 16 us and the tone10k deck at 113 us, both on a clock edge, with
"Timestep too small". The same wakeup deck ran through with the earlier OTA and with the
capacitor replaced by a cap_cmim, so the MOS capacitor is the change that stalled it. The
capacitor is now a 57.8 um cap_cmim (5 pF). A 3 pF MIM capacitor left 53.9 degrees of
common-mode margin in INT3's hold phase at ff_hot, 4 pF left 59.0 and 5 pF leaves 62.4.

Seen in the wakeup and tone10k decks at tt; margins from the stability bench at ff_hot
(signoff sim).
