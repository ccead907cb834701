# Tone decks drove twice full scale

The preamplifier sources put ain/2 on each side, so ain is the differential peak, but the tone
decks set ain=0.6, the full scale in volts peak to peak. The first tone20k run at tt measured
+5.97 dB of gain against the 0.3 V peak that the post script assumes, which is -0.06 dB against
the 0.6 V peak that was applied, and its THD of -63.0 dB was at 1.2 Vpp. The tone decks now set
ain=0.3. The wakeup deck keeps 0.6 on purpose, so its burst charges the integrators from twice
full scale.

Run: tone20k at tt (signoff sim).
