* OTA of a configuration's netlist, cut down to the lines that the CMFB split touches
.subckt ota inp inn outp outn vocm ibias en vdd vss
Xsource_p src_p pg vdd_on vdd sg13_lv_pmos w=43.2u l=6u ng=9
Xcmfb_p vdd_on cm_error src_p vdd sg13_lv_pmos ad=1.36p pd=8.68u
+ as=1.36p ps=8.68u w=4u l=4u pre_layout=0
Xcm_copy cm_error cm_error vdd_on vdd sg13_lv_pmos w=4u l=4u
Xcmfb_n vdd_on cm_error src_n vdd sg13_lv_pmos w=4u l=4u pre_layout=0
Cw0 cm_error vss 2.1e-16
.ends ota
.subckt bias bias_en rst ibias1 ibias2 ibias3 vocm vicm vdd vss
.ends bias
