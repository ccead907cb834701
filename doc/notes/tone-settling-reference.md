# Tone decks: the settling check was judged against the output tone

The first stopband run finished, but its post script voided it: the two captured periods
differed by -58.3 dB of the 3.6 mV output at 100 kHz, against a -90 dB bound. A transient left
over from the wake-up scales with full scale, not with a tone that the filter attenuates by
38 dB, so the check asked the stopband deck to settle to -128 dB of full scale. The period
difference is now taken against the input amplitude; the same run gives -96.8 dB and an
attenuation of 38.49 dB. That run still drove twice full scale (see the note on the tone input
amplitude); the whole run of 2026-12-23 at full scale gives 44.5 dB and -99.2 dB. At 10 and 20 kHz the output is within 0.1 dB of the input, so the check
is unchanged there.

Run: stopband at tt (signoff sim), post script rerun on its capture.
