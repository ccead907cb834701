# OTA settling bench: inductor break and resistor leak

A 1 MH inductor as DC break stopped the transient with "timestep too small", and a 1 Gohm DC path
leaked about 100 uV into the 30 uV settling band during the step. The settling bench now uses a
level shifter that follows the virtual ground after t = 0.

Figure from the ota_ac bench at tt, first OTA cut (signoff sim).
