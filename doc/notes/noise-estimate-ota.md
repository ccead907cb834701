# Noise: the OTAs take more than their share

The first noise estimate gives 176 uV in band at tt, 154 uV at ss_cold and 205 uV at ff_hot,
against 106 uV. kT/C is 54 to 62 uV, close to the 60 uV of the budget, so the OTAs add 150 to
190 uV where 70 uV was planned. INT1's own term is 124 uV at tt. Its virtual ground carries
36 nV/rtHz of white noise out to about 10 MHz, which folds into the band at a noise gain of 2.5,
and its flicker noise is 340 nV/rtHz at 1 kHz.

Two causes stand out. The OTA's closed-loop bandwidth is three times what settling needs (12 to
14 MHz of unity gain against a 4 MHz target), so three times the white noise is sampled. The
NMOS mirror and sink devices are 4 to 12 um2 and carry more current than the input pair, so
they add white noise and most of the flicker noise, although the input pair has 72 um2.

Not fixed yet. The fix is a narrower OTA (more load or less transconductance in the output
branches), larger mirror devices and a smaller mirror-to-input transconductance ratio. The rows
noise and dynamic_range stand in signoff/pending with these figures.

Figures from the noise command bench at tt, ss_cold and ff_hot (signoff sim), an estimate.
