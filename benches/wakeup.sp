* Cullalias, second wake-up after a full-scale burst and a short sleep
.param fin=10k ain=0.6 en_delay=0
.include spice/sequencer_logic.spice
.include benches/include/filter_circuit.sp

* The first wake-up is followed by a burst at twice full scale (ain is the differential peak)
* that charges every integrator, 4 us of sleep and a second wake-up, which is the one measured.
ven en_src 0 pwl(0 0 4.5u 0 4.505u {vdd} 34u {vdd} 34.005u 0 {38u+en_delay} 0 {38.005u+en_delay} {vdd})
ren en_src en 200

.save v(en) v(ready) v(xdut.int_rst) v(xdut.vicm) v(vdd)
.save v(xdut.v1p) v(xdut.v1n) v(xdut.i2p) v(xdut.i2n) v(outp) v(outn)
.control
* XSPICE gates make ngspice cut trtol to 1. The analog blocks keep the usual 7.
set xtrtol=7
tran 0.5u 60u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(en) v(ready) v(xdut.int_rst) v(xdut.vicm) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n)
let half = vecmax(v(vdd)) / 2
meas tran t_en when v(en)=0.55 rise=2
meas tran t_release when v(xdut.int_rst)=0.55 fall=2
meas tran t_ready when v(ready)=0.55 rise=2
let t_before = t_release - 20n
let t_after = t_before + 4u
let t_check = t_ready - 30n

* RESET CHECK
meas tran v1p_rst find v(xdut.v1p) at=$&t_before
meas tran v1n_rst find v(xdut.v1n) at=$&t_before
meas tran i2p_rst find v(xdut.i2p) at=$&t_before
meas tran i2n_rst find v(xdut.i2n) at=$&t_before
meas tran v3p_rst find v(outp) at=$&t_before
meas tran v3n_rst find v(outn) at=$&t_before
let residue_mv = 1000 * max(abs(v1p_rst - v1n_rst), max(abs(i2p_rst - i2n_rst), abs(v3p_rst - v3n_rst)))
echo "residue_mv = $&residue_mv"
* Ready on integrators that kept their charge is a failed wake-up, reported as 1 ms.
if residue_mv < 5
  let wake_us = (t_ready - t_en) * 1e6
else
  let wake_us = 1000
  echo "wakeup: an integrator was not reset before the release"
end
echo "wake_us = $&wake_us"

* COMMON MODE AT READY
meas tran v1p_rdy find v(xdut.v1p) at=$&t_check
meas tran v1n_rdy find v(xdut.v1n) at=$&t_check
meas tran i2p_rdy find v(xdut.i2p) at=$&t_check
meas tran i2n_rdy find v(xdut.i2n) at=$&t_check
meas tran v3p_rdy find v(outp) at=$&t_check
meas tran v3n_rdy find v(outn) at=$&t_check
let cm1 = abs((v1p_rdy + v1n_rdy) / 2 - half)
let cm2 = abs((i2p_rdy + i2n_rdy) / 2 - half)
let cm3 = abs((v3p_rdy + v3n_rdy) / 2 - half)
let cm_error_mv = 1000 * max(cm1, max(cm2, cm3))
echo "cm_error_mv = $&cm_error_mv"

* VICM AT THE RELEASE
meas tran vicm_release find v(xdut.vicm) at=$&t_before
meas tran vicm_settled find v(xdut.vicm) at=$&t_after
let vicm_err_mv = 1000 * abs(vicm_release - vicm_settled)
echo "vicm_err_mv = $&vicm_err_mv"
.endc
.end
