# Bias: start-up kept pulling after the core ran

When the start-up sensed nbias, its kick node at ss_cold was still at 0.25 V 4 us after enable,
so it kept pulling pbias slightly. It senses vcn instead, which goes to 0 V within nanoseconds of
the core starting.

Figures from the bias_op bench at tt, ss_cold and ff_hot, first bias cut (signoff sim).
