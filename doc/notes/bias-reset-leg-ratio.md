# Bias: vicm and vocm stepped when the reset leg opened

The reset leg's ratio first ignored its switch resistance and the rppd end resistance (about
140 ohm a resistor). vicm stepped by up to 2.5 mV and vocm by up to 11 mV when the leg turned off.
With both included in the sizing, the steps are at most 0.4 mV on vicm and 0.8 mV on vocm.

Figures from the bias_op bench at tt, ss_cold and ff_hot, first bias cut (signoff sim).
