# OTA: the proportional CMFB left 15 mV of output common-mode offset

With a diode-loaded CMFB sense pair the loop gain from output common mode to sink current was only
about 30, so the mismatch between the output mirrors and the fixed sources showed as 15 mV at tt
and ss_cold, and wake_cm failed with 19.7 mV in the first wakeup run. The sense pairs now work
into a mirror load, so cm_error integrates the error on a 3 pF PMOS capacitor with a 115 kohm
zero resistor. The worst output common-mode offset over the output swing is now 1.7, 1.4 and
2.5 mV at tt, ss_cold and ff_hot, and the common-mode phase margin stays above 62 degrees.

Figures from the ota_op and stability benches at tt, ss_cold and ff_hot (signoff sim).
