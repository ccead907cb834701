* Cullalias, 10k tone at full scale from wake-up
.param fin=10k ain=0.3
* ain is the differential peak, 0.3 V for the 0.6 Vpp full scale.
.include spice/sequencer_logic.spice
.include benches/include/filter_circuit.sp
* A tighter relative tolerance than the other decks: at 1e-3 the two captured periods differ by
* -97.7 dB at tt but by -90.0 dB in a mismatch sample, at the -90 dB that the post script allows,
* from timestep noise alone; at 3e-4 they differ by -106.8 dB at tt, as under the old set.
.options reltol=3e-4
ven en_src 0 pwl(0 0 6u 0 6.005u {vdd})
ren en_src en 200

.save v(adc_bp) v(adc_tp) v(adc_bn) v(adc_tn) i(vdd)
.control
* XSPICE gates make ngspice cut trtol to 1, which would double the time of the run. The analog
* blocks keep the usual 7.
set xtrtol=7
tran 1u 400u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(adc_bp) v(adc_tp) v(adc_bn) v(adc_tn) i(vdd)
.endc
.end
