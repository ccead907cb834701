* ota_slice, extracted by Magic
.subckt ota_slice outp outn inp tail mir vdd vss
X0 outn inp tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X1 tail inp outn vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X2 outn inp tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X3 tail inp outn vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X4 outn mir vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X5 vss mir outn vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X6 outn mir vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X7 outn mir vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=0.5u l=1u pre_layout=0
X8 vss vss vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X9 vdd vdd vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X10 vss vss outp vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X11 outp mir vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u
+ w=1u l=1u pre_layout=0
X12 vss mir outp vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X13 outp tail vss rppd w=0.5u l=20u
+ b=3 ps=0.18u
X14 outp vss cap_cmim w=25.8u l=25.8u
Cw0 outp outn 7.8169e-16
Cw1 inp tail 4.6404e-16 $ **FLOATING
.ends ota_slice
