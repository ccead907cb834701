.subckt cullalias inp inn outp outn clk en ready vdd vss
xint1 g1p g1n v1p v1n vocm vicm ibias1 bias_en int_rst rstb vdd vss integrator w={ca1_w}
xint2 g2p g2n i2p i2n vocm vicm ibias2 bias_en int_rst rstb vdd vss integrator w={ca2_w}
xint3 g3p g3n outp outn vocm vicm ibias3 bias_en int_rst rstb vdd vss integrator w={ca3_w}
xcin_p t1p cin_p cap_cmim w={cin_w} l={cin_w}
xcin_n t1n cin_n cap_cmim w={cin_w} l={cin_w}
xc11_p t1p c11_p cap_cmim w=10u l=10u
xc11_n t1n c11_n cap_cmim w=20u l=20u
xc21_p t1p c21_p cap_cmim w=20u l=20u
xc21_n t1n c21_n cap_cmim w=10u l=10u
xc12_p t2n c12_p cap_cmim w=10u l=10u
xc12_n t2p c12_n cap_cmim w=10u l=10u
xc32_p t2p c32_p cap_cmim w=10u l=10u
xc32_n t2n c32_n cap_cmim w=10u l=10u
xc23_p t3n c23_p cap_cmim w=10u l=10u
xc23_n t3p c23_n cap_cmim w=10u l=10u
xc33_p t3n c33_p cap_cmim w=10u l=10u
xc33_n t3p c33_n cap_cmim w=10u l=10u
xcb31_p g1n outp cap_cmim w=5u l=5u
xcb31_n g1p outn cap_cmim w=5u l=5u
xcb13_p g3n v1p cap_cmim w=5u l=5u
xcb13_n g3p v1n cap_cmim w=5u l=5u
xw_g1p g1p vss cparasitic c=10f
xw_t1p t1p vss cparasitic c=20f
.ends cullalias
