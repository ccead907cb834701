* Cullalias, bias start-up from sleep
.param fin=10k ain=0
.include spice/sequencer_gates.spice
.include benches/include/filter_circuit.sp
* The block benches' tighter tolerances in place of the tone decks' set: the deck is short, and
* under the looser set a Newton step of the kit's PSP103 runs away on a clock edge at tt or ss_cold
* and ngspice stops (runs of 2026-12-23 in the note on clock-edge stops, "What the decks do now").
.options reltol=1e-4 vntol=1e-5 abstol=1e-10
ven en_src 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_src en 200

.save v(en) v(xdut.xbias.vcn)
.control
tran 0.2u 16u 0 0.1u
meas tran t_en when v(en)=0.55 rise=1
let t_start = -1
meas tran t_start when v(xdut.xbias.vcn)=0.3 rise=1
* A core that never starts is reported with the whole span after en, so the row fails.
if t_start > 0
  let start_us = (t_start - t_en) * 1e6
else
  let start_us = (16u - t_en) * 1e6
  echo "startup: the reference did not leave its zero-current state"
end
echo "start_us = $&start_us"
.endc
.end
