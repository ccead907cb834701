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

.save v(en) v(xdut.vocm) v(xdut.v1p) v(xdut.v1n) v(xdut.i2p) v(xdut.i2n) v(outp) v(outn)
.save @n.xdut.xint1.xota.xcasc_p_p.nsg13_lv_pmos[ids] @n.xdut.xint2.xota.xcasc_p_p.nsg13_lv_pmos[ids]
.save @n.xdut.xint3.xota.xcasc_p_p.nsg13_lv_pmos[ids]
.save @n.xdut.xint1.xota.xref.nsg13_lv_pmos[ids] @n.xdut.xint2.xota.xref.nsg13_lv_pmos[ids]
.save @n.xdut.xint3.xota.xref.nsg13_lv_pmos[ids]
.control
tran 0.2u 16u 0 0.1u
meas tran t_en when v(en)=0.55 rise=1

* REFERENCE CURRENT
* The lowest of the three OTA bias currents, as each OTA's reference device draws it. The core
* has started at the last rise of that current through 0.5 uA, if it is still above at the end,
* so a core that falls back after its kick has not started.
let iref1 = abs(@n.xdut.xint1.xota.xref.nsg13_lv_pmos[ids])
let iref2 = abs(@n.xdut.xint2.xota.xref.nsg13_lv_pmos[ids])
let iref3 = abs(@n.xdut.xint3.xota.xref.nsg13_lv_pmos[ids])
let iref12 = (iref1 lt iref2)*iref1 + (iref1 ge iref2)*iref2
let iref_min = (iref12 lt iref3)*iref12 + (iref12 ge iref3)*iref3
let iref_end = iref_min[length(time) - 1]
let t_start = -1
meas tran t_start when iref_min=0.5u rise=last
* A core that never starts, or falls back, is reported with the whole span after en, so the row
* fails.
if t_start > 0 & iref_end > 0.5u
  let start_us = (t_start - t_en) * 1e6
else
  let start_us = (16u - t_en) * 1e6
  echo "startup: the reference did not leave its zero-current state, or fell back to it"
end
let iref_end_ua = iref_end*1e6
echo "start_us = $&start_us"
echo "iref_end_ua = $&iref_end_ua"

* OPERATING POINT AT THE END
* The OTAs have run in reset since en rose, so their output common modes and output branch
* currents are printed beside the ota_op bench's cm_offset_mv and ibranch_ua.
let last = length(time) - 1
let vocm_end = v(xdut.vocm)[last]
let cm1 = abs((v(xdut.v1p)[last] + v(xdut.v1n)[last])/2 - vocm_end)*1000
let cm2 = abs((v(xdut.i2p)[last] + v(xdut.i2n)[last])/2 - vocm_end)*1000
let cm3 = abs((v(outp)[last] + v(outn)[last])/2 - vocm_end)*1000
compose cm_list values $&cm1 $&cm2 $&cm3
let op_cm_max_mv = vecmax(cm_list)
let ib1 = abs(@n.xdut.xint1.xota.xcasc_p_p.nsg13_lv_pmos[ids][last])*1e6
let ib2 = abs(@n.xdut.xint2.xota.xcasc_p_p.nsg13_lv_pmos[ids][last])*1e6
let ib3 = abs(@n.xdut.xint3.xota.xcasc_p_p.nsg13_lv_pmos[ids][last])*1e6
compose ibranch_list values $&ib1 $&ib2 $&ib3
let op_ibranch_min_ua = vecmin(ibranch_list)
let op_ibranch_max_ua = vecmax(ibranch_list)
echo "op_cm_max_mv = $&op_cm_max_mv"
echo "op_ibranch_min_ua = $&op_ibranch_min_ua"
echo "op_ibranch_max_ua = $&op_ibranch_max_ua"
.endc
.end
