OTA differential and common-mode loop stability, integrating and hold phases
.param vicm=0.28

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcm vocm 0 dc {vdd/2} ac 0
ibias_int ib_int 0 5u
ibias_hold ib_hold 0 5u

* INTEGRATING PHASE
* Each output reaches its loads through a Tian probe (series source plus shunt current source).
xint vg_int_p vg_int_n out_int_p out_int_n vocm ib_int en vdd 0 ota
vprobe_int_p load_int_p out_int_p dc 0 ac 0
iprobe_int_p 0 load_int_p dc 0 ac 0
vprobe_int_n load_int_n out_int_n dc 0 ac 0
iprobe_int_n 0 load_int_n dc 0 ac 0
xcint_int_p load_int_p vg_int_n cap_cmim w=44.7u l=44.7u
xcint_int_n load_int_n vg_int_p cap_cmim w=44.7u l=44.7u
xcs_int_p vg_int_p 0 cap_cmim w=44.7u l=44.7u
xcs_int_n vg_int_n 0 cap_cmim w=44.7u l=44.7u
xcpar_int_p vg_int_p 0 cap_cmim w=14u l=14u
xcpar_int_n vg_int_n 0 cap_cmim w=14u l=14u
xcl_int_p load_int_p 0 cap_cmim w=44.7u l=44.7u
xcl_int_n load_int_n 0 cap_cmim w=44.7u l=44.7u
* The feedback capacitors pass no DC, so 1 Gohm from an ideal level shifter holds each
* virtual ground at vicm with the differential loop closed below 30 Hz.
edc_int_p dc_int_p 0 vol='vicm + (v(out_int_n) - v(out_int_p))/2'
edc_int_n dc_int_n 0 vol='vicm + (v(out_int_p) - v(out_int_n))/2'
rdc_int_p dc_int_p vg_int_p 1e9
rdc_int_n dc_int_n vg_int_n 1e9

* HOLD PHASE
xhold vg_hold_p vg_hold_n out_hold_p out_hold_n vocm ib_hold en vdd 0 ota
vprobe_hold_p load_hold_p out_hold_p dc 0 ac 0
iprobe_hold_p 0 load_hold_p dc 0 ac 0
vprobe_hold_n load_hold_n out_hold_n dc 0 ac 0
iprobe_hold_n 0 load_hold_n dc 0 ac 0
xcint_hold_p load_hold_p vg_hold_n cap_cmim w=44.7u l=44.7u
xcint_hold_n load_hold_n vg_hold_p cap_cmim w=44.7u l=44.7u
xcpar_hold_p vg_hold_p 0 cap_cmim w=14u l=14u
xcpar_hold_n vg_hold_n 0 cap_cmim w=14u l=14u
xcl_hold_p load_hold_p 0 cap_cmim w=51.5u l=51.5u
xcl_hold_n load_hold_n 0 cap_cmim w=51.5u l=51.5u
edc_hold_p dc_hold_p 0 vol='vicm + (v(out_hold_n) - v(out_hold_p))/2'
edc_hold_n dc_hold_n 0 vol='vicm + (v(out_hold_p) - v(out_hold_n))/2'
rdc_hold_p dc_hold_p vg_hold_p 1e9
rdc_hold_n dc_hold_n vg_hold_n 1e9

.control
save load_int_p load_hold_p out_int_p out_int_n out_hold_p out_hold_n i(vprobe_int_p) i(vprobe_hold_p)

* DIFFERENTIAL LOOP, VOLTAGE INJECTION
alter vprobe_int_p acmag = 1
alter vprobe_int_n acmag = -1
alter vprobe_hold_p acmag = 1
alter vprobe_hold_n acmag = -1
ac dec 40 1k 1g
let v_int = v(load_int_p)
let i_int = i(vprobe_int_p)
let v_hold = v(load_hold_p)
let i_hold = i(vprobe_hold_p)
let freq_dm = frequency

* DIFFERENTIAL LOOP, CURRENT INJECTION
alter vprobe_int_p acmag = 0
alter vprobe_int_n acmag = 0
alter vprobe_hold_p acmag = 0
alter vprobe_hold_n acmag = 0
alter iprobe_int_p acmag = 1
alter iprobe_int_n acmag = -1
alter iprobe_hold_p acmag = 1
alter iprobe_hold_n acmag = -1
ac dec 40 1k 1g
let t_int = -1/(1 - 1/(2*(ac1.i_int*v(load_int_p) - ac1.v_int*i(vprobe_int_p)) + ac1.v_int + i(vprobe_int_p)))
let t_hold = -1/(1 - 1/(2*(ac1.i_hold*v(load_hold_p) - ac1.v_hold*i(vprobe_hold_p)) + ac1.v_hold + i(vprobe_hold_p)))
let mag_int = db(t_int)
let mag_hold = db(t_hold)
let ph_int = 180/pi*cph(t_int)
let ph_hold = 180/pi*cph(t_hold)
meas ac dm_fc_int when mag_int=0 fall=1
meas ac dm_fc_hold when mag_hold=0 fall=1
meas ac dm_ph_int find ph_int at=dm_fc_int
meas ac dm_ph_hold find ph_hold at=dm_fc_hold

* COMMON-MODE LOOP
* The CMFB loop closes inside the cell, so its return ratio comes from the response of the
* output common mode to vocm, T = H/(1 - H), since the pair weighs vocm and the outputs alike.
alter iprobe_int_p acmag = 0
alter iprobe_int_n acmag = 0
alter iprobe_hold_p acmag = 0
alter iprobe_hold_n acmag = 0
alter vcm acmag = 1
ac dec 40 1k 1g
let h_int = (v(out_int_p) + v(out_int_n))/2
let h_hold = (v(out_hold_p) + v(out_hold_n))/2
let tc_int = h_int/(1 - h_int)
let tc_hold = h_hold/(1 - h_hold)
let cmag_int = db(tc_int)
let cmag_hold = db(tc_hold)
let cph_int = 180/pi*cph(tc_int)
let cph_hold = 180/pi*cph(tc_hold)
meas ac cm_fc_int when cmag_int=0 fall=1
meas ac cm_fc_hold when cmag_hold=0 fall=1
meas ac cm_ph_int find cph_int at=cm_fc_int
meas ac cm_ph_hold find cph_hold at=cm_fc_hold

* FIGURES
let dm_pm_int = 180 + ac2.dm_ph_int
let dm_pm_hold = 180 + ac2.dm_ph_hold
let cm_pm_int = 180 + cm_ph_int
let cm_pm_hold = 180 + cm_ph_hold
echo "dm_pm_int_deg = $&dm_pm_int"
echo "dm_pm_hold_deg = $&dm_pm_hold"
echo "cm_pm_int_deg = $&cm_pm_int"
echo "cm_pm_hold_deg = $&cm_pm_hold"
let dm_pm = min(dm_pm_int, dm_pm_hold)
let cm_pm = min(cm_pm_int, cm_pm_hold)
let dm_fc_int_mhz = ac2.dm_fc_int/1e6
let dm_fc_hold_mhz = ac2.dm_fc_hold/1e6
let cm_fc_int_mhz = cm_fc_int/1e6
let cm_fc_hold_mhz = cm_fc_hold/1e6
echo "dm_pm_deg = $&dm_pm"
echo "cm_pm_deg = $&cm_pm"
echo "dm_fc_int_mhz = $&dm_fc_int_mhz"
echo "dm_fc_hold_mhz = $&dm_fc_hold_mhz"
echo "cm_fc_int_mhz = $&cm_fc_int_mhz"
echo "cm_fc_hold_mhz = $&cm_fc_hold_mhz"
.endc
.end
