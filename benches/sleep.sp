* Cullalias, power-down current with the clock running
.param fin=10k ain=0 vin_cm=0.66
.include spice/sequencer_gates.spice
.include benches/include/filter_circuit.sp
ven en 0 0

.save i(vdd) i(vinp) i(vinn)
.control
tran 0.5u 20u 0 0.1u
meas tran i_vdd avg i(vdd) from=10u to=20u
meas tran i_inp avg i(vinp) from=10u to=20u
meas tran i_inn avg i(vinn) from=10u to=20u
* Current drawn from the preamplifier through inp and inn counts as power-down current too.
let idd_vdd_ua = abs(i_vdd) * 1e6
let idd_in_ua = (abs(i_inp) + abs(i_inn)) * 1e6
let idd_ua = idd_vdd_ua + idd_in_ua
echo "idd_vdd_ua = $&idd_vdd_ua"
echo "idd_in_ua = $&idd_in_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
