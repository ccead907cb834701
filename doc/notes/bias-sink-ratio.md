# Bias: output sink ratio drifted

The sink cascode gate came from a long diode that did not track the short cascodes, so the sink
bottom devices saw a Vds different from the core (83 mV at ss_cold, 0.30 V at ff_hot) and the
mirror ratio drifted from 1.5 to 2.4. vcn is now a replica of the short cascode plus 51 kohm of
rppd, and the core branches use the same cascodes, which holds the ratio at 2.0 to 2.2.

Figures from the bias_op bench at tt, ss_cold and ff_hot, first bias cut (signoff sim).
