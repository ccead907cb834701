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
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_src clk 200
xcclk clk 0 cparasitic c=0.5p
xcen en 0 cparasitic c=0.2p

* PREAMPLIFIER, 1 KOHM A SIDE
vinp inp_src 0 sin({vin_cm} {ain/2} {fin})
vinn inn_src 0 sin({vin_cm} {-ain/2} {fin})
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut inp inn outp outn clk en ready vdd 0 cullalias

* ADC LOAD
* 1 pF a side, connected on the output integrator's hold phase and reset to vdd/2 on the other,
* as a charge-redistribution ADC would load the output. Its switches run on the macro's own
* phases, which is how the chip's ADC is clocked.
vcm adc_cm 0 {vdd/2}
xadc_sp outp adcp xdut.p2d xdut.p2db vdd 0 tgate
xadc_sn outn adcn xdut.p2d xdut.p2db vdd 0 tgate
xadc_rp adcp adc_cm xdut.p1d xdut.p1db vdd 0 tgate
xadc_rn adcn adc_cm xdut.p1d xdut.p1db vdd 0 tgate
xadc_cp adcp 0 cap_cmim w=25.8u l=25.8u
xadc_cn adcn 0 cap_cmim w=25.8u l=25.8u
