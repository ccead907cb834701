# Noise bench: the hold stage's output rose as 1/f^2

With the 192 um2 input pair the noise command failed at tt and ff_hot: the white part of the
hold stage's spectrum came out negative. Its floating output integrated the input pair's gate
current shot noise into a 1/f^2 rise below a few kHz (at ff_hot about 120 pA a device, three
times the flicker noise at 500 Hz). In the filter a 1 us hold phase integrates that current into
a charge of about 1 % of the kT/C charge of the smallest branch, so the continuous .noise
overstated it by orders of magnitude.

The hold stage is now read at its virtual ground, where the loop holds the gate current's effect
down, and carried to the output by the ratio of the two spectra from 20 to 200 kHz. The flicker
fit moved from 1 to 10 Hz up to 200 Hz to 2 kHz, and below that band the fit stands in for the
spectrum, because the stages' DC paths shape it there.

Seen in the noise command at tt and ff_hot (signoff sim, 2026-12-23) on the working copy before
commit c13f342.
