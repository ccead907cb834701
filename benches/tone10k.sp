* Cullalias, 10k tone at full scale from wake-up
.param fin=10k ain=0.6
.include spice/sequencer_cosim.spice
.include benches/include/filter_circuit.sp
ven en_src 0 pwl(0 0 2u 0 2.005u {vdd})
ren en_src en 200

.save v(outp) v(outn) i(vdd)
.control
tran 1u 400u
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(outp) v(outn) i(vdd)
.endc
.end
