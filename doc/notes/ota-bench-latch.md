# OTA bench: outputs latched near 0 V

The first DC loop of the OTA bench fed the output common mode back to the inputs. The loop then
had the wrong sign for common mode, the outputs collapsed and the inputs went negative. The bench
loop is now purely differential and the CMFB alone sets the common mode.
