.include spice/ladder_caps.spice
.include spice/integrator.spice

.subckt cullalias inp inn outp outn clk en ready vdd vss

* CONTROL
* clk and en reach the sequencer's cells through input buffers, because the chip's 5 ns edges are
* slower than the cells' max_transition. clkgen takes the raw clk, from which the ADC's window is timed.
xclk_buf clk clk_seq vdd vss inbuf
xen_buf en en_seq vdd vss inbuf
xseq clk_seq en_seq bias_en int_rst run ready vdd vss sequencer
xbias bias_en int_rst ibias1 ibias2 ibias3 vocm vicm vdd vss bias
xclk clk run p1 p1d p1db p2 p2d p2db vdd vss clkgen
xrstb_p rstb int_rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ three reset tgate gates, edges need not be fast
xrstb_n rstb int_rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter

* INTEGRATORS
* V1 and V3 integrate on p1 and hold on p2, I2 integrates on p2.
xint1 g1p g1n v1p v1n vocm vicm ibias1 bias_en int_rst rstb vdd vss integrator w={ca1_w}
xint2 g2p g2n i2p i2n vocm vicm ibias2 bias_en int_rst rstb vdd vss integrator w={ca2_w}
xint3 g3p g3n outp outn vocm vicm ibias3 bias_en int_rst rstb vdd vss integrator w={ca3_w}

* TOP-PLATE SWITCHES
* Every branch into one integrator shares its top-plate node and the two NMOS switches of it.
xt1p_vg t1p g1p p1 vss nswitch
xt1p_cm t1p vicm p2 vss nswitch
xt1n_vg t1n g1n p1 vss nswitch
xt1n_cm t1n vicm p2 vss nswitch
xt2p_vg t2p g2p p2 vss nswitch
xt2p_cm t2p vicm p1 vss nswitch
xt2n_vg t2n g2n p2 vss nswitch
xt2n_cm t2n vicm p1 vss nswitch
xt3p_vg t3p g3p p1 vss nswitch
xt3p_cm t3p vicm p2 vss nswitch
xt3n_vg t3n g3n p1 vss nswitch
xt3n_cm t3n vicm p2 vss nswitch

* INPUT BRANCH
* The input branch shorts its own bottom plates while it transfers, so the input common
* mode (vdd/2 +- 50 mV) puts no charge on the virtual grounds.
xcin_p t1p cin_p cap_cmim w={cin_w} l={cin_w}
xcin_n t1n cin_n cap_cmim w={cin_w} l={cin_w}
xcin_p_in inp cin_p p2d p2db vdd vss tgate
xcin_n_in inn cin_n p2d p2db vdd vss tgate
xcin_short cin_p cin_n p1d p1db vdd vss tgate

* V1 DAMPING
* C11 takes V1 in its own integrating phase and C33 takes V3 in its hold phase. The half-period
* error of each is taken out of ca1 and ca3 by the design script.
xc11_p t1p c11_p cap_cmim w={c11_w} l={c11_w}
xc11_n t1n c11_n cap_cmim w={c11_w} l={c11_w}
xc11_p_in v1p c11_p p1d p1db vdd vss tgate
xc11_p_cm c11_p vocm p2d p2db vdd vss tgate
xc11_n_in v1n c11_n p1d p1db vdd vss tgate
xc11_n_cm c11_n vocm p2d p2db vdd vss tgate

* I2 INTO V1
xc21_p t1p c21_p cap_cmim w={c21_w} l={c21_w}
xc21_n t1n c21_n cap_cmim w={c21_w} l={c21_w}
xc21_p_in i2p c21_p p1d p1db vdd vss tgate
xc21_p_cm c21_p vocm p2d p2db vdd vss tgate
xc21_n_in i2n c21_n p1d p1db vdd vss tgate
xc21_n_cm c21_n vocm p2d p2db vdd vss tgate

* V1 INTO I2
xc12_p t2n c12_p cap_cmim w={c12_w} l={c12_w}
xc12_n t2p c12_n cap_cmim w={c12_w} l={c12_w}
xc12_p_in v1p c12_p p2d p2db vdd vss tgate
xc12_p_cm c12_p vocm p1d p1db vdd vss tgate
xc12_n_in v1n c12_n p2d p2db vdd vss tgate
xc12_n_cm c12_n vocm p1d p1db vdd vss tgate

* V3 INTO I2
xc32_p t2p c32_p cap_cmim w={c32_w} l={c32_w}
xc32_n t2n c32_n cap_cmim w={c32_w} l={c32_w}
xc32_p_in outp c32_p p2d p2db vdd vss tgate
xc32_p_cm c32_p vocm p1d p1db vdd vss tgate
xc32_n_in outn c32_n p2d p2db vdd vss tgate
xc32_n_cm c32_n vocm p1d p1db vdd vss tgate

* I2 INTO V3
xc23_p t3n c23_p cap_cmim w={c23_w} l={c23_w}
xc23_n t3p c23_n cap_cmim w={c23_w} l={c23_w}
xc23_p_in i2p c23_p p1d p1db vdd vss tgate
xc23_p_cm c23_p vocm p2d p2db vdd vss tgate
xc23_n_in i2n c23_n p1d p1db vdd vss tgate
xc23_n_cm c23_n vocm p2d p2db vdd vss tgate

* V3 DAMPING
xc33_p t3n c33_p cap_cmim w={c33_w} l={c33_w}
xc33_n t3p c33_n cap_cmim w={c33_w} l={c33_w}
xc33_p_in outp c33_p p2d p2db vdd vss tgate
xc33_p_cm c33_p vocm p1d p1db vdd vss tgate
xc33_n_in outn c33_n p2d p2db vdd vss tgate
xc33_n_cm c33_n vocm p1d p1db vdd vss tgate

* COUPLING CAPACITORS
xcb31_p g1n outp cap_cmim w={cb31_w} l={cb31_w}
xcb31_n g1p outn cap_cmim w={cb31_w} l={cb31_w}
xcb13_p g3n v1p cap_cmim w={cb13_w} l={cb13_w}
xcb13_n g3p v1n cap_cmim w={cb13_w} l={cb13_w}

* WIRING
xw_v1p v1p vss cparasitic c=30f
xw_v1n v1n vss cparasitic c=30f
xw_i2p i2p vss cparasitic c=30f
xw_i2n i2n vss cparasitic c=30f
xw_outp outp vss cparasitic c=30f
xw_outn outn vss cparasitic c=30f
xw_t1p t1p vss cparasitic c=20f
xw_t1n t1n vss cparasitic c=20f
xw_t2p t2p vss cparasitic c=20f
xw_t2n t2n vss cparasitic c=20f
xw_t3p t3p vss cparasitic c=20f
xw_t3n t3n vss cparasitic c=20f
xw_g1p g1p vss cparasitic c=10f
xw_g1n g1n vss cparasitic c=10f
xw_g2p g2p vss cparasitic c=10f
xw_g2n g2n vss cparasitic c=10f
xw_g3p g3p vss cparasitic c=10f
xw_g3n g3n vss cparasitic c=10f
xw_vocm vocm vss cparasitic c=50f
xw_vicm vicm vss cparasitic c=50f
xw_ibias1 ibias1 vss cparasitic c=30f
xw_ibias2 ibias2 vss cparasitic c=30f
xw_ibias3 ibias3 vss cparasitic c=30f
xw_p1 p1 vss cparasitic c=50f
xw_p1d p1d vss cparasitic c=50f
xw_p1db p1db vss cparasitic c=50f
xw_p2 p2 vss cparasitic c=50f
xw_p2d p2d vss cparasitic c=50f
xw_p2db p2db vss cparasitic c=50f
xw_clk_seq clk_seq vss cparasitic c=50f
xw_en_seq en_seq vss cparasitic c=50f
xw_int_rst int_rst vss cparasitic c=20f
xw_rstb rstb vss cparasitic c=20f
.ends cullalias
