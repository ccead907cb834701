.subckt integrator vgp vgn outp outn vocm vicm ibias en rst rstb vdd vss w=60u
xload_p outp vss cap_cmim w=40u l=40u   $ load
.ends integrator
