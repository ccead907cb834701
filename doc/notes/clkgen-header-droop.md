# Clkgen: header supply drooped on phase edges

A 16 um header let the switched supply droop 0.26 V at ff_hot on phase edges, which shortened the
non-overlap. The header is now 32 um (10 nA off at ff_hot) and the delay resistor 96 um long,
which keeps 5.9 ns of non-overlap at ff_hot.

Figures from the clkgen bench at ff_hot, first clkgen cut (signoff sim).
