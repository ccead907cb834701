# Bias: reference current spread over corners

The first core NMOS ran in moderate inversion (W/L = 1) and the current spread from 2.5 to 8.4 uA
over the corners. In weak inversion (W/L = 16) with a cascoded core the spread is 3.6 to 7.5 uA,
which is the temperature dependence that a constant-gm reference has by design.

Figures from the bias_op bench at tt, ss_cold and ff_hot, first bias cut (signoff sim).
