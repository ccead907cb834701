.subckt integrator vgp vgn outp outn vocm vicm ibias en rst rstb vdd vss w=60u
xota vgn vgp outp outn vocm ibias en vdd vss ota

* INTEGRATING CAPACITORS
xcap_p vgp outp cap_cmim w={w} l={w}
xcap_n vgn outn cap_cmim w={w} l={w}

* OUTPUT LOAD
* In the hold phase the feedback factor is near 0.8 and the output load can be under 3 pF.
* Without this 0.5 pF the three OTAs rang up together during p2.
xload_p outp vss cap_cmim w=18u l=18u
xload_n outn vss cap_cmim w=18u l=18u

* RESET
* The outputs are shorted to each other and the virtual grounds go to vicm. A unity-gain
* reset would pull the PMOS inputs up to vocm, outside their common-mode range.
xrst_out outp outn rst rstb vdd vss tgate
xrst_p vgp vicm rst vss nswitch
xrst_n vgn vicm rst vss nswitch
.ends integrator
