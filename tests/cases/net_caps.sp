* ota, extracted by the project
.subckt ota inp inn outp outn vocm ibias en vdd vss
Xin_p left inp tail tail sg13_lv_pmos w=240u l=0.8u ng=60
Cw0 outp vss 100e-15
Cw1 outn vss 96e-15
Cw2 outp outn 4e-15
Cw3 inp tail 50e-15
Cw4 inn tail 60e-15
.ends ota
.subckt other a b
Cw0 a b 1e-12
.ends other
