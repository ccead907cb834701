# Model: I2 integrated with the wrong sign

The first model of the ladder diverged within a few clock periods in its first Icarus run, a
10 kHz tone with the default parameters outside the model bench (the output reached 150 V).
The second integrator's update had been written with the charges of C12 and C32 on the wrong side
of the charge balance, so the I2 loop had positive feedback. Written as the balance at the virtual
ground, -(C_A2 + S_2/A) i2' = q2 - C12 v1 + C32 v3, the model follows the design's charge
equations. A unit test now compares the model with a near-ideal OTA against the design script's
z-domain response at 1, 10, 20 and 100 kHz, within 0.002 dB.
