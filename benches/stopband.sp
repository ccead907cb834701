* Cullalias, 100k tone at full scale from wake-up
.param fin=100k ain=0.3
* ain is the differential peak, 0.3 V for the 0.6 Vpp full scale.
.include spice/sequencer_logic.spice
.include benches/include/filter_circuit.sp
ven en_src 0 pwl(0 0 6u 0 6.005u {vdd})
ren en_src en 200

.save v(adc_bp) v(adc_tp) v(adc_bn) v(adc_tn) i(vdd)
.control
* XSPICE gates make ngspice cut trtol to 1, which would double the time of the run. The analog
* blocks keep the usual 7.
set xtrtol=7
tran 1u 220u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(adc_bp) v(adc_tp) v(adc_bn) v(adc_tn) i(vdd)
.endc
.end
