.include spice/cullalias.spice

* KLU, which takes about a fifth off a tone deck. The noise bench keeps the default solver,
* since KLU breaks .noise.
.options klu
.param vin_cm={vdd/2}

* TOLERANCES
* ngspice's own tolerances with gear, in place of the tighter set of the block benches, because
* they take a tone deck to about half the Newton iterations and timepoints.
.options reltol=1e-3 vntol=1e-6 abstol=1e-12

* SUPPLY AND CLOCK
* The supply is settled from the start with en low, which the port table allows. A ramp left
* the flops' stack nodes floating, where the kit's PSP103 takes Newton steps that diverge.
vdd vdd 0 {vdd}
* The chip's clock line: 5 ns edges behind 200 ohm, with the wire's 0.5 pF.
.param duty=0.5
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n {2u*duty - 5n} 2u)
rclk clk_src clk 200
xcclk clk 0 cparasitic c=0.5p
xcen en 0 cparasitic c=0.2p

* PREAMPLIFIER, 1 KOHM A SIDE
vinp inp_src 0 sin({vin_cm} {ain/2} {fin})
vinn inn_src 0 sin({vin_cm} {-ain/2} {fin})
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut inp inn outp outn clk en ready vdd 0 cullalias

* CHIP'S ADC
* A bottom-plate sampler of 1 pF a side on a supply of its own, so that it counts in neither the
* active nor the sleep current. It connects 60 ns after clk falls, once p2d has risen, and samples
* on the rising clk edge: the top plates open with the edge and the bottom plates 5 ns later.
* Each capacitor then holds the output of its side against adc_ref, so the held sample is
* v(adc_bp) - v(adc_tp) - v(adc_bn) + v(adc_tn). As clk falls again, the bottom plates are reset
* to vdd/2, as a charge-redistribution converter's would be after its conversion, which gives the
* output the kick of a whole sample at the next connection. The phases are timed from the clock
* source's own edges, with the same 5 ns edges behind 200 ohm.
.param adc_connect=60n
vdda vdda 0 {vdd}
vadc_ref adc_ref 0 {vdd/4}
vadc_cm adc_cm 0 {vdd/2}
vadc_top top_src 0 pulse(0 {vdd} {1u + 2u*duty + adc_connect} 5n 5n {2u*(1 - duty) - adc_connect - 5n} 2u)
vadc_bottom bottom_src 0 pulse(0 {vdd} {1u + 2u*duty + adc_connect} 5n 5n {2u*(1 - duty) - adc_connect} 2u)
vadc_bottom_b bottom_b_src 0 pulse({vdd} 0 {1u + 2u*duty + adc_connect} 5n 5n {2u*(1 - duty) - adc_connect} 2u)
vadc_reset reset_src 0 pulse(0 {vdd} {1u + 2u*duty} 5n 5n {adc_connect - 15n} 2u)
vadc_reset_b reset_b_src 0 pulse({vdd} 0 {1u + 2u*duty} 5n 5n {adc_connect - 15n} 2u)
radc_top top_src adc_top_g 200
radc_bottom bottom_src adc_bottom_g 200
radc_bottom_b bottom_b_src adc_bottom_gb 200
radc_reset reset_src adc_reset_g 200
radc_reset_b reset_b_src adc_reset_gb 200
xadc_tsp adc_tp adc_top_g adc_ref 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xadc_tsn adc_tn adc_top_g adc_ref 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xadc_cp adc_bp adc_tp cap_cmim w=25.8u l=25.8u
xadc_cn adc_bn adc_tn cap_cmim w=25.8u l=25.8u
xadc_bnp outp adc_bottom_g adc_bp 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadc_bpp outp adc_bottom_gb adc_bp vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xadc_bnn outn adc_bottom_g adc_bn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadc_bpn outn adc_bottom_gb adc_bn vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xadc_rnp adc_bp adc_reset_g adc_cm 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadc_rpp adc_bp adc_reset_gb adc_cm vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xadc_rnn adc_bn adc_reset_g adc_cm 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadc_rpn adc_bn adc_reset_gb adc_cm vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
