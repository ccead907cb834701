OTA gain, bandwidth, settling, peak current and sleep current in the integrating phase
.param vicm=0.28 step=0.3

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vcm vocm 0 {vdd/2}
* The bias sink holds 5 uA down to 50 mV, as its cascode does, so the sleeping cell gives the
* operating point no node at a large negative voltage.
vbias_on bias_on 0 1
bbias ib 0 i = 5u*v(bias_on)*tanh(max(v(ib), 0)/0.05)

* STEP SOURCE
* The bottom plates of the sampling capacitors swing step/2 each way within 2 ns.
vdrive drive 0 dc 0 ac 1 pwl(0 0 100n 0 102n {step})
edrive_p drive_p 0 vol='v(vocm) + v(drive)/2'
edrive_n drive_n 0 vol='v(vocm) - v(drive)/2'
rdrive_p drive_p plate_p 100
rdrive_n drive_n plate_n 100

* INTEGRATOR
xdut vg_p vg_n out_p out_n vocm ib en vdd 0 ota
vmeter_p out_p load_p 0
vmeter_n out_n load_n 0
xcs_p plate_p vg_p cap_cmim w=44.7u l=44.7u
xcs_n plate_n vg_n cap_cmim w=44.7u l=44.7u
xcpar_p vg_p 0 cap_cmim w=14u l=14u
xcpar_n vg_n 0 cap_cmim w=14u l=14u
xcint_p load_p vg_n cap_cmim w=44.7u l=44.7u
xcint_n load_n vg_p cap_cmim w=44.7u l=44.7u
xcl_p load_p 0 cap_cmim w=44.7u l=44.7u
xcl_n load_n 0 cap_cmim w=44.7u l=44.7u
* The feedback capacitors pass no DC, so an ideal level shifter behind 1 Gohm holds each virtual
* ground at vicm with the differential loop closed below 30 Hz. After time zero the shifter follows
* its virtual ground, because the resistor would otherwise leak about 100 uV into the 30 uV
* settling band.
* The wake-up run holds the virtual grounds through 10 kohm instead, as the integrator's reset
* switches do.
vfree free 0 1
bdc_p dc_p 0 v = time > 0 && v(free) > 0.5 ? v(vg_p) : vicm + (v(out_n) - v(out_p))/2
bdc_n dc_n 0 v = time > 0 && v(free) > 0.5 ? v(vg_n) : vicm + (v(out_p) - v(out_n))/2
rdc_p dc_p vg_p 1e9
rdc_n dc_n vg_n 1e9

.control
save out_p out_n vg_p vg_n i(vdd) i(vmeter_p) vdd

* QUIESCENT POINT
* Both output currents of one branch pass its PMOS cascode, so that device gives the branch
* current. Its name needs the schematic netlist.
op
let iq = -i(vdd)*1e6
let ibranch = abs(@n.xdut.xcasc_p_p.nsg13_lv_pmos[ids])*1e6

* OPEN-LOOP GAIN
* The ratio of the output to the input difference at the cell's own pins is its loaded gain.
ac dec 20 1 1g
let gain_mag = db((v(out_p) - v(out_n))/(v(vg_p) - v(vg_n)))
let points = length(gain_mag)
let index = vector(points)
let gain_low = gain_mag[20]
let above = gain_mag gt 0
let first = vecmin((1 - above)*index + above*1e9)
let f_low = real(frequency[first - 1])
let f_high = real(frequency[first])
let ugf = f_low*(f_high/f_low)^(gain_mag[first - 1]/(gain_mag[first - 1] - gain_mag[first]))

* STEP RESPONSE
* A tight reltol is needed because 0.01 % of the step is 30 uV.
option reltol=1e-6
tran 0.5n 2.1u
let vod = v(out_p) - v(out_n)
let points = length(vod)
let index = vector(points)
let before = (time lt 100n)*index
let v_start = vod[vecmax(before)]
let v_final = vod[points - 1]
let outside = abs(vod - v_final) gt 1e-4*abs(v_final - v_start)
let last = vecmax(outside*index)
let t_settle = time[last + 1]
let i_peak = vecmax(abs(i(vmeter_p))*(time gt 100n))

* WAKE-UP
* en rises at 100 ns with the bias running. The common mode counts as settled once it stays
* within 1 mV of its value at the end of the run.
option reltol=1e-4
let vdd_level = v(vdd)
alter @ven[pwl] = [ 0 0 100n 0 102n $&vdd_level ]
alter vfree dc=0
alter rdc_p = 10k
alter rdc_n = 10k
tran 1n 4.1u
let vcm_out = (v(out_p) + v(out_n))/2
let points = length(vcm_out)
let index = vector(points)
let cm_final = vcm_out[points - 1]
let cm_outside = abs(vcm_out - cm_final) gt 1e-3
let cm_last = vecmax(cm_outside*index)
let t_cm = time[cm_last + 1]

* SLEEP
alter ven dc=0
alter @ven[pwl] = [ 0 0 1 0 ]
alter vbias_on dc=0
op
let ioff = -i(vdd)*1e9

* FIGURES
let gain_db = ac1.gain_low
let ugf_mhz = ac1.ugf/1e6
let settle_ns = (tran1.t_settle - 100n)/1n
let ipeak_ratio = tran1.i_peak/(op1.iq*1e-6)
let ipeak_branch_ratio = tran1.i_peak/(op1.ibranch*1e-6)
let cm_settle_ns = (tran2.t_cm - 100n)/1n
echo "iq_ua = $&op1.iq"
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "settle_ns = $&settle_ns"
echo "ipeak_ratio = $&ipeak_ratio"
echo "ipeak_branch_ratio = $&ipeak_branch_ratio"
echo "cm_settle_ns = $&cm_settle_ns"
echo "ioff_na = $&ioff"
.endc
.end
