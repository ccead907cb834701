# OTA: DC gain stuck at 53 dB

The NMOS devices reach a gm/gds of only about 35 even in weak inversion, so the sink side set the
output resistance. A 16/4 um NMOS cascode, 2 um sinks and a smaller CMFB share of the sink raised
the gain to 64 dB over the full swing.

Figures from the ota_op bench (gain_min_db) at tt, first OTA cut (signoff sim).
