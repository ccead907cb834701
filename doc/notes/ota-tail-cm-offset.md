# OTA: a smaller fixed tail moved the output common mode

Cutting the fixed tail to 2 uA raised the class-AB ratio but moved the output common mode by
+34 mV at tt and +67 mV at ss_cold, because the degenerated CMFB gives only about 7 uS from output
common mode to sink current. The tail is back at 4 uA.

Figures from the ota_ac and ota_op benches at tt and ss_cold (signoff sim).
