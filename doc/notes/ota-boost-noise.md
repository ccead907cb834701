# OTA: leaking boost diodes added noise at ff_hot

At ff_hot the NMOS copy that turns each rectifier's current into a PMOS level leaks about 13 nA
into its PMOS diode. The boost device mirrors that diode 24 times, so the diode's shot noise
reached the output amplified, and in the INT1 stage the two diodes were the largest noise
sources after the input pair (46 nV/rtHz at 1 kHz and 7 nV/rtHz at 300 kHz, against 69 and
10 nV/rtHz for the pair). A bleeder of 25 to 50 nA from the reference now holds each diode's
node at vdd_on until the rectifier really conducts. The estimate at ff_hot fell from 102.4 to
98.6 uV on that cut.

Figures from the noise command at ff_hot and .noise of its INT1 stage (signoff sim, 2026-12-23),
on the working copy before commit c13f342.
