clock generator phases, run current and sleep

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5u 5n 5n 995n 2u)
vrun run 0 pwl(0 0 6.2u 0 6.205u {vdd})

xclkgen clk run p1 p1d p1db p2 p2d p2db vdd 0 clkgen

* SWITCH LOADS
* The macro's gates and wiring outside clkgen: six top-plate NMOS (3 fF each) on p1 and p2,
* 15 or 16 transmission gates on each delayed line (10 fF NMOS, 6 fF PMOS) and 50 fF of wire.
c_p1 p1 0 70f
c_p1d p1d 0 0.22p
c_p1db p1db 0 0.15p
c_p2 p2 0 70f
c_p2d p2d 0 0.22p
c_p2db p2db 0 0.15p

.save vdd#branch clk p1 p1d p1db p2 p2d p2db
.control
set num_threads=1
tran 5n 13u
let vsup = @vdd[dc]
let vhalf = 0.5*vsup
let isupply = -vdd#branch

* SLEEP WITH CLK RUNNING
meas tran ioff avg isupply from=1u to=6u
meas tran p1db_low min v(p1db) from=1u to=6u
meas tran p2db_low min v(p2db) from=1u to=6u
meas tran true_high max v(p1) from=1u to=6u

* EDGES IN THE SECOND PERIOD
meas tran p1_rise when v(p1)=vhalf rise=1 td=8u
meas tran p1_fall when v(p1)=vhalf fall=1 td=8u
meas tran p1d_fall when v(p1d)=vhalf fall=1 td=8u
meas tran p2_rise when v(p2)=vhalf rise=1 td=9u
meas tran p2_fall when v(p2)=vhalf fall=1 td=10u
meas tran p2d_fall when v(p2d)=vhalf fall=1 td=10u
meas tran p1_rise_next when v(p1)=vhalf rise=1 td=10u
meas tran p1db_rise when v(p1db)=vhalf rise=1 td=9u
meas tran p1_fall_10 when v(p1)=0.1*vsup fall=1 td=9.4u
meas tran p1_fall_90 when v(p1)=0.9*vsup fall=1 td=9.4u
meas tran p1_rise_10 when v(p1)=0.1*vsup rise=1 td=8.4u
meas tran p1_rise_90 when v(p1)=0.9*vsup rise=1 td=8.4u
meas tran p1db_fall_10 when v(p1db)=0.1*vsup fall=1 td=8.4u
meas tran p1db_fall_90 when v(p1db)=0.9*vsup fall=1 td=8.4u

* BOTH PHASES HIGH AT ONCE, FROM THE RUN EDGE ON
let low12 = (v(p1d) + v(p2) - abs(v(p1d) - v(p2)))/2
let low21 = (v(p2d) + v(p1) - abs(v(p2d) - v(p1)))/2
let overlap_top = (low12 + low21 + abs(low12 - low21))/2
meas tran both_high max overlap_top from=6.2u to=13u

* CURRENT WHILE RUNNING
meas tran irun avg isupply from=8.5u to=12.5u

* FIGURES
let overlap12 = p2_rise - p1_fall
let overlap21 = p1_rise_next - p2_fall
let delay1 = p1d_fall - p1_fall
let delay2 = p2d_fall - p2_fall
compose overlap_list values $&overlap12 $&overlap21
compose delay_list values $&delay1 $&delay2
compose comp_list values $&p1db_low $&p2db_low
let nonoverlap_ns = vecmin(overlap_list)*1e9
let nonoverlap_max_ns = vecmax(overlap_list)*1e9
let delay_ns = vecmin(delay_list)*1e9
let delay_max_ns = vecmax(delay_list)*1e9
let gap_ns = (p2_rise - p1d_fall)*1e9
let skew_ns = (p1db_rise - p1d_fall)*1e9
let fall_time = p1_fall_10 - p1_fall_90
let rise_time = p1_rise_90 - p1_rise_10
compose edge_list values $&fall_time $&rise_time
let edge_ns = vecmax(edge_list)*1e9
let comp_edge_ns = (p1db_fall_10 - p1db_fall_90)*1e9
let irun_ua = irun*1e6
let ioff_na = ioff*1e9
let comp_sleep_v = vecmin(comp_list)
let comp_sleep_drop_mv = floor((vsup - comp_sleep_v)*1e6 + 0.5)/1000
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "delay_ns = $&delay_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "gap_ns = $&gap_ns"
echo "skew_ns = $&skew_ns"
echo "edge_ns = $&edge_ns"
echo "comp_edge_ns = $&comp_edge_ns"
echo "irun_ua = $&irun_ua"
echo "ioff_na = $&ioff_na"
echo "comp_sleep_v = $&comp_sleep_v"
echo "comp_sleep_drop_mv = $&comp_sleep_drop_mv"
echo "true_sleep_v = $&true_high"
echo "both_high_v = $&both_high"
.endc
.end
