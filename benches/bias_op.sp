bias operating point, wake-up and reset leg

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven bias_en 0 pulse(0 {vdd} 1u 5n 5n 1 2)
vrst rst 0 pwl(0 {vdd} 13u {vdd} 13.005u 0)

xbias bias_en rst ibias1 ibias2 ibias3 vocm vicm vdd 0 bias

* OTA BIAS INPUTS
vsense1 vdd load1 0
xload1 ibias1 ibias1 load1 load1 sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsense2 vdd load2 0
xload2 ibias2 ibias2 load2 load2 sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsense3 vdd load3 0
xload3 ibias3 ibias3 load3 load3 sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
c_ibias1 ibias1 0 0.2p
c_ibias2 ibias2 0 0.2p
c_ibias3 ibias3 0 0.2p

* COMMON-MODE LOADS
* The virtual grounds and top plates hang on vicm through their kick source, which steps when the OTAs wake.
c_vicm vicm kick 94p
vkick kick 0 pulse(0 0 3u 5n 5n 1 2)
c_vocm vocm 0 2p

.save vdd#branch vsense1#branch vsense2#branch vsense3#branch vicm vocm bias_en
.control
set num_threads=1

* WAKE-UP WITHOUT KICK
tran 5n 30u
let isupply = -vdd#branch
let i1 = vsense1#branch
let i2 = vsense2#branch
let i3 = vsense3#branch

* SLEEP
meas tran ioff avg isupply from=0.2u to=0.9u
let vsup = @vdd[dc]
meas tran t_en when v(bias_en)=0.5*vsup rise=1

* START
* The last rise of the lowest current through 0.5 uA, so a core that falls back after its kick
* has not started. The trace is forced up at the end, so a core that never starts, or falls back,
* reports the run length.
let i12 = (i1 lt i2)*i1 + (i1 ge i2)*i2
let imin = (i12 lt i3)*i12 + (i12 ge i3)*i3
let imin_forced = imin + 1m*(time gt 29.5u)
meas tran start_abs when imin_forced=0.5u rise=last

* OPERATING POINT
meas tran i1_set find i1 at=12.5u
meas tran i2_set find i2 at=12.5u
meas tran i3_set find i3 at=12.5u
meas tran vicm_set find v(vicm) at=12.5u
meas tran vocm_set find v(vocm) at=12.5u
meas tran vicm_end find v(vicm) at=29.9u
meas tran vocm_end find v(vocm) at=29.9u

* OWN CURRENT AFTER THE RELEASE
let iown = isupply - i1 - i2 - i3
meas tran irun avg iown from=20u to=29.9u

* SETTLING
* Each current must stay within 1 % and each tap within 1 mV of its value just before the release.
let before = 1*(time lt t_en)
let e1 = abs(i1/i1_set - 1) + before
let e2 = abs(i2/i2_set - 1) + before
let e3 = abs(i3/i3_set - 1) + before
let ec = abs(v(vicm) - vicm_set) + before
let eo = abs(v(vocm) - vocm_set) + before
meas tran t1 when e1=0.01 cross=last to=12.5u
meas tran t2 when e2=0.01 cross=last to=12.5u
meas tran t3 when e3=0.01 cross=last to=12.5u
meas tran tc when ec=1m cross=last to=12.5u
meas tran to when eo=1m cross=last to=12.5u
compose settle_list values $&t1 $&t2 $&t3 $&tc $&to
let settle_abs = vecmax(settle_list)
compose current_list values $&t1 $&t2 $&t3
let current_abs = vecmax(current_list)

* RESET LEG WITH KICK
alter @vkick[pulse] = [ 0 0.36 3u 5n 5n 1 2 ]
tran 5n 14u
meas tran vicm_kick find v(vicm) at=11u
let vicm_err_mv = abs(vicm_kick - tran1.vicm_end)*1e3
setplot tran1

* FIGURES
let start_us = (start_abs - t_en)*1e6
let settle_us = (settle_abs - t_en)*1e6
let current_settle_us = (current_abs - t_en)*1e6
compose ibias_list values $&i1_set $&i2_set $&i3_set
let ibias_ua = vecmin(ibias_list)*1e6
let ibias_max_ua = vecmax(ibias_list)*1e6
let ioff_na = ioff*1e9
let irun_ua = irun*1e6
echo "start_us = $&start_us"
echo "settle_us = $&settle_us"
echo "current_settle_us = $&current_settle_us"
echo "ibias_ua = $&ibias_ua"
echo "ibias_max_ua = $&ibias_max_ua"
echo "vocm_v = $&vocm_end"
echo "vicm_v = $&vicm_end"
echo "ioff_na = $&ioff_na"
echo "irun_ua = $&irun_ua"
echo "vicm_err_mv = $&tran2.vicm_err_mv"
.endc
.end
