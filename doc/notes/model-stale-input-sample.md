# Model: stale input sample after a wake-up

The sequencer's testbench (`signoff sim signoff/cullalias.toml sequencer` on the working tree
before commit c71a01e) woke the model with a zero input after a burst at 0.1 V and found 3.1 mV
of differential output at ready, where the integrators should have been cleared. The model held
the input branch's last sample through sleep and reset, and the first p1 after the release
transferred it. In the circuit the phase generator runs from run, before the release, so Cin takes
a fresh sample in every p2 of the reset. The model now samples the input whenever run is high and
clears the sample in sleep.
