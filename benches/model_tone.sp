* Cullalias, short 10k tone from wake-up, gain only, for the model's comparison
.param fin=10k ain=0.3
.include spice/sequencer_logic.spice
.include benches/include/filter_circuit.sp
ven en_src 0 pwl(0 0 6u 0 6.005u {vdd})
ren en_src en 200

.save v(adc_bp) v(adc_tp) v(adc_bn) v(adc_tn)
.control
set xtrtol=7
tran 1u 232u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(adc_bp) v(adc_tp) v(adc_bn) v(adc_tn)
.endc
.end
