# OTA layout: matched nets differed by up to 33 % in wiring capacitance

In the first extraction of the OTA the wiring capacitance of outp was 14 % above that of outn,
and that of inn 33 % above that of inp (158 and 137 fF, 96 and 134 fF). Each track ran from its
net's devices to its own trunk. In a common-centroid row the two nets' devices are not mirror
images (A B B A), so inn's tracks crossed more of the tail's well than inp's, and the p and n
tracks of a channel had different neighbours (src_p beside outp, turn_a beside outn).

The script now draws the two tracks of a pair over mirrored spans, or on one shared track where
the two nets lie on either side of the axis, draws every other track over a span centred on the
axis, orders each channel's tracks as nested pairs (src_p outp sleep outn src_n), and keeps inp
and inn two empty tracks from their channel's edges. The figures are now 131.8 and 127.0 fF for
outp and outn (3.7 %) and 121.8 and 125.6 fF for inp and inn (3.1 %), which the rows
output_cap_match and input_cap_match hold at 5 %. Most of the outputs' remaining difference is
in their coupling to src_p and src_n and to vdd_on (2.1 and 1.8 fF), whose tracks share the
channel under the output cascode row. There the drains of each boost source cross the other
output's track, which may be the cause; that was not checked.

Figures from benches/net_caps.py on Magic's extraction (make extract), 2026-12-23.
