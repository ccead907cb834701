# OTA: sleep header leaked 58 nA at ff_hot

The header PMOS at L = 0.13 um leaked 58 nA at ff_hot. At L = 0.4 um, still a short-channel
device, it leaks under 10 nA for a 12 to 14 mV drop when running.

Figures from the ota_ac bench (ioff_na) at ff_hot, first OTA cut (signoff sim).
