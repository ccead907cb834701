.subckt integrator vgp vgn outp outn vocm vicm ibias en rst rstb vdd vss w=60u
xota vgn vgp outp outn vocm ibias en vdd vss ota

* INTEGRATING CAPACITORS
xcap_p vgp outp cap_cmim w={w} l={w}
xcap_n vgn outn cap_cmim w={w} l={w}

* OUTPUT LOAD
* 2.5 pF a side. The OTA's sampled noise falls with its load, and below 0.5 pF the three OTAs rang
* together during p2, when V1 and V3 hold with a feedback factor near 0.8. In every phase the
* load over the feedback factor stays below that of the ota_ac bench's network, which sets the
* settling figure.
xload_p outp vss cap_cmim w=40.7u l=40.7u
xload_n outn vss cap_cmim w=40.7u l=40.7u

* RESET
* The outputs are shorted to each other and the virtual grounds go to vicm. A unity-gain
* reset would pull the PMOS inputs up to vocm, outside their common-mode range.
xrst_out outp outn rst rstb vdd vss tgate
xrst_p vgp vicm rst vss nswitch
xrst_n vgn vicm rst vss nswitch
.ends integrator
