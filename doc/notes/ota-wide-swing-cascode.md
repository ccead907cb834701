# OTA: wide-swing cascode out of saturation at ff_hot

The up-mirror cascode gets only the diode's Vsg less the diode's Vsd. A wider diode or a smaller
diode current drove the cascode 51 to 87 mV into triode at ff_hot. Running the cascode at twice the
current density of the output cascodes (4 um) gives at least 35 mV of margin at every corner.

Figures from the ota_op bench at the three corners (signoff sim).
