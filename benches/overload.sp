* Cullalias, overload at twice full scale, then full scale, from wake-up
.param fin=20k ain=0.3 overload=2 overload_end=75u
* fin is the passband edge, where all three integrators swing close to the output's peak, and its
* 50 us period keeps the run short. overload_end falls on a zero crossing of the tone, about one
* tone period after the integrators are released.
.include spice/sequencer_logic.spice
.include benches/include/filter_circuit.sp
ven en_src 0 pwl(0 0 6u 0 6.005u {vdd})
ren en_src en 200

* OVERLOAD
* The preamplifier's sources in the include stay at full scale. The extra tone is driven into
* inp and inn as a current through the same 1 kohm, which is the same as a larger source behind
* that resistance.
bextra_p extra_p 0 v = time < overload_end ? (overload - 1)*ain/2*sin(2*pi*fin*time) : 0
bextra_n extra_n 0 v = -v(extra_p)
gextra_p 0 inp extra_p 0 1m
gextra_n 0 inn extra_n 0 1m

.save v(adc_bp) v(adc_tp) v(adc_bn) v(adc_tn) v(outp) v(outn) v(inp_src) v(inn_src) v(extra_p) v(extra_n)
.save v(xdut.v1p) v(xdut.v1n) v(xdut.i2p) v(xdut.i2n) v(xdut.vocm) v(xdut.int_rst)
.control
* XSPICE gates make ngspice cut trtol to 1, which would double the time of the run. The analog
* blocks keep the usual 7.
set xtrtol=7
tran 1u 205u 0 0.1u
let input = v(inp_src) - v(inn_src) + v(extra_p) - v(extra_n)
set wr_singlescale
set wr_vecnames
wrdata overload.dat input v(adc_bp) v(adc_tp) v(adc_bn) v(adc_tn) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.i2p) v(xdut.i2n) v(xdut.vocm) v(xdut.int_rst)
.endc
.end
