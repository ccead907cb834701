OTA gain, bandwidth, settling, ADC kick, wake-up and sleep current in the integrating phase
.param step=0.3

* SUPPLIES
vdd vdd 0 {vdd}
vdd_ota vdd_ota 0 {vdd}
ven en 0 dc 0 pwl(0 0 1 0)
vbias_en bias_en 0 pulse(0 {vdd} 1u 5n 5n 1 2)
vrst rst 0 0

* BIAS
* The bias block starts in a short transient with the OTA asleep, and an ideal sink then carries
* its current. An operating point of the two together often fails at ss_cold, because the bias
* core also has a zero-current solution. The sink holds its current down to 50 mV, as the bias
* block's cascode does, so the sleeping cell gives the operating point no node at a large
* negative voltage.
xbias bias_en rst ib_out1 ib_out2 ib_out3 vocm_bias vicm_bias vdd 0 bias
vsense1 vdd load1 0
xload1 ib_out1 ib_out1 load1 vdd sg13_lv_pmos w=19.2u l=8u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u
xload2 ib_out2 ib_out2 vdd vdd sg13_lv_pmos w=19.2u l=8u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u
xload3 ib_out3 ib_out3 vdd vdd sg13_lv_pmos w=19.2u l=8u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u
vib_level ib_level 0 5
bbias ib 0 i = 1e-6*v(ib_level)*tanh(max(v(ib), 0)/0.05)
vcm vocm 0 {vdd/2}
vic vicm 0 {0.225*vdd}

* STEP SOURCE
* The bottom plates of the sampling capacitors swing step/2 each way within 2 ns.
vdrive drive 0 dc 0 ac 1 pwl(0 0 100n 0 102n {step})
edrive_p drive_p 0 vol='v(vocm) + v(drive)/2'
edrive_n drive_n 0 vol='v(vocm) - v(drive)/2'
rdrive_p drive_p plate_p 100
rdrive_n drive_n plate_n 100

* INTEGRATOR
xdut vg_p vg_n out_p out_n vocm ib en vdd_ota 0 ota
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
* The feedback capacitors pass no DC, so an ideal level shifter behind 10 Mohm holds each
* virtual ground at vicm with the differential loop closed below a few kHz. The input pair's gate
* current (up to 120 pA at ff_hot) would lift the virtual grounds by 120 mV through 1 Gohm; in the
* filter the switched capacitors, near 1 Mohm each, hold them within about 0.1 mV. After time
* zero the shifter follows its virtual ground, because the resistor would otherwise leak into
* the 30 uV settling band. The wake-up run holds the virtual grounds through 10 kohm instead, as the integrator's
* reset switches do.
vfree free 0 1
bdc_p dc_p 0 v = time > 0 && v(free) > 0.5 ? v(vg_p) : v(vicm) + (v(out_n) - v(out_p))/2
bdc_n dc_n 0 v = time > 0 && v(free) > 0.5 ? v(vg_n) : v(vicm) + (v(out_p) - v(out_n))/2
rdc_p dc_p vg_p 1e7
rdc_n dc_n vg_n 1e7

* ADC LOAD
* 1 pF a side, reset to vdd/2 and then switched onto the outputs, as the chip's ADC loads the
* output integrator in its hold phase. The switches run on 5 ns edges.
vadc_cm adc_cm 0 {vdd/2}
vsample sample 0 pulse(0 0 0 5n 5n 1 2)
vsample_b sample_b 0 pulse({vdd} {vdd} 0 5n 5n 1 2)
vreset reset 0 pulse({vdd} {vdd} 0 5n 5n 1 2)
vreset_b reset_b 0 pulse(0 0 0 5n 5n 1 2)
xadc_sp load_p adc_p sample sample_b vdd 0 tgate
xadc_sn load_n adc_n sample sample_b vdd 0 tgate
xadc_rp adc_p adc_cm reset reset_b vdd 0 tgate
xadc_rn adc_n adc_cm reset reset_b vdd 0 tgate
xadc_cp adc_p 0 cap_cmim w=25.8u l=25.8u
xadc_cn adc_n 0 cap_cmim w=25.8u l=25.8u

* Rough levels of every OTA node, from which the operating point converges directly.
.nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(ib)={vdd-0.57} v(xdut.pg)={vdd-0.5} v(xdut.vdd_on)={vdd-0.005}
.nodeset v(xdut.tail)=0.62 v(xdut.left)=0.36 v(xdut.right)=0.36 v(xdut.casc_n)=0.6 v(xdut.bias_n)=0.24
.nodeset v(xdut.src_p)={vdd-0.21} v(xdut.src_n)={vdd-0.21} v(xdut.snk_p)=0.25 v(xdut.snk_n)=0.25
.nodeset v(xdut.cm_ref)={vdd-0.55} v(xdut.cm_error)={vdd-0.55} v(xdut.cm_comp)={vdd-0.55}
.nodeset v(xdut.rect_a)=0.01 v(xdut.rect_b)=0.01 v(xdut.turn_a)={vdd-0.015} v(xdut.turn_b)={vdd-0.015} v(xdut.drive_a)=0.01 v(xdut.drive_b)=0.01
.nodeset v(xdut.deg_a1)=0.35 v(xdut.deg_a2)=0.35 v(xdut.deg_b1)=0.35 v(xdut.deg_b2)=0.35

.control
save out_p out_n vg_p vg_n i(vdd_ota) i(vmeter_p) i(vmeter_n) vsense1#branch vocm_bias vicm_bias

* BIAS AT THIS CORNER
tran 20n 8u
let last = length(time) - 1
let ib_ua = vsense1#branch[last]*1e6
let vocm_value = v(vocm_bias)[last]
let vicm_value = v(vicm_bias)[last]
let vdd_value = @vdd[dc]
set vdd_level = "$&vdd_value"
alter vib_level dc = $&ib_ua
alter vcm dc = $&vocm_value
alter vic dc = $&vicm_value
let half_vdd = vdd_value/2
alter vadc_cm dc = $&half_vdd
alter ven dc = $&vdd_value
alter @ven[pwl] = [ 0 $vdd_level 1 $vdd_level ]

* QUIESCENT POINT
op
let iq = -i(vdd_ota)*1e6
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
* A tight reltol is needed because 0.01 % of the step is 30 uV. Under it the initial operating
* point at ss_cold needs more Newton iterations than the default 100; otherwise ngspice falls
* back to a transient ramp, which leaves the followers holding the virtual grounds anywhere.
option reltol=1e-6 itl1=1000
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
let vcm_out = (v(out_p) + v(out_n))/2
let cm_swing = vecmax(abs(vcm_out - vcm_out[vecmax(before)]))

* ADC KICK
* The step moves the outputs to full scale, +-0.15 V a side. The hold phase starts at 1.1 us, as
* clk falls, and the ADC's capacitors close onto the outputs 60 ns later, once p2d has risen, as
* the chip's ADC does. Against INT3 in its hold phase this network has a lower ratio of feedback
* factor to load, and its smaller load takes a larger kick, so its error bounds the output
* integrator's. The error is read at 2.0 us, on the rising clk edge where the ADC samples at 55 %
* duty, the shortest hold phase.
alter @vreset[pulse] = [ $vdd_level 0 1.145u 5n 5n 1 2 ]
alter @vreset_b[pulse] = [ 0 $vdd_level 1.145u 5n 5n 1 2 ]
alter @vsample[pulse] = [ 0 $vdd_level 1.16u 5n 5n 1 2 ]
alter @vsample_b[pulse] = [ $vdd_level 0 1.16u 5n 5n 1 2 ]
tran 0.5n 2.2u
let vod = v(out_p) - v(out_n)
let points = length(vod)
let index = vector(points)
let before = (time lt 1.16u)*index
let v_held = vod[vecmax(before)]
let kick = vecmax(abs(vod - v_held)*(time gt 1.16u))
let at_sample = vecmax((time lt 2.0u)*index)
let kick_error = abs(vod[at_sample] - v_held)
alter @vreset[pulse] = [ $vdd_level $vdd_level 0 5n 5n 1 2 ]
alter @vreset_b[pulse] = [ 0 0 0 5n 5n 1 2 ]
alter @vsample[pulse] = [ 0 0 0 5n 5n 1 2 ]
alter @vsample_b[pulse] = [ $vdd_level $vdd_level 0 5n 5n 1 2 ]

* TWICE FULL SCALE
* A 0.6 V step holds the pair steered for longer and drives the boosts close to their peak.
alter @vdrive[pwl] = [ 0 0 100n 0 102n 0.6 ]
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
let vcm_out = (v(out_p) + v(out_n))/2
let cm_swing = vecmax(abs(vcm_out - vcm_out[vecmax(before)]))
alter vdrive dc = 0
alter @vdrive[pwl] = [ 0 0 1 0 ]

* WAKE-UP
* en rises at 100 ns with the bias running. The common mode counts as settled once it stays
* within 1 mV of its value at the end of the run.
option reltol=1e-4
alter @ven[pwl] = [ 0 0 100n 0 102n $vdd_level ]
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
alter vib_level dc=0
op
let ioff = -i(vdd_ota)*1e9

* FIGURES
let gain_db = ac1.gain_low
let ugf_mhz = ac1.ugf/1e6
let settle_ns = (tran2.t_settle - 100n)/1n
let step_ipeak_ua = tran2.i_peak*1e6
let step_cm_mv = tran2.cm_swing*1e3
let kick_mv = tran3.kick*1e3
let kick_error_uv = tran3.kick_error*1e6
let settle_large_ns = (tran4.t_settle - 100n)/1n
let large_ipeak_ua = tran4.i_peak*1e6
let large_cm_mv = tran4.cm_swing*1e3
let cm_settle_ns = (tran5.t_cm - 100n)/1n
echo "ibias_ua = $&tran1.ib_ua"
echo "iq_ua = $&op1.iq"
echo "ibranch_ua = $&op1.ibranch"
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "settle_ns = $&settle_ns"
echo "step_ipeak_ua = $&step_ipeak_ua"
echo "step_cm_mv = $&step_cm_mv"
echo "kick_mv = $&kick_mv"
echo "kick_error_uv = $&kick_error_uv"
echo "settle_large_ns = $&settle_large_ns"
echo "large_ipeak_ua = $&large_ipeak_ua"
echo "large_cm_mv = $&large_cm_mv"
echo "cm_settle_ns = $&cm_settle_ns"
echo "ioff_na = $&ioff"
.endc
.end
