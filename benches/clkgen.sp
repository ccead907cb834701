clock generator phases, run current and sleep

* duty is the fraction of the period that clk is high.
.param duty=0.5

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
* The chip's clock line: 5 ns edges behind 200 ohm, with the wire's 0.5 pF.
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n {2u*duty - 5n} 2u)
rclk clk_src clk 200
xcclk clk 0 cparasitic c=0.5p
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
meas tran p1_fall_10 when v(p1)=0.1*vsup fall=1 td=9u
meas tran p1_fall_90 when v(p1)=0.9*vsup fall=1 td=9u
meas tran p1_rise_10 when v(p1)=0.1*vsup rise=1 td=8.4u
meas tran p1_rise_90 when v(p1)=0.9*vsup rise=1 td=8.4u
meas tran p1db_fall_10 when v(p1db)=0.1*vsup fall=1 td=8.4u
meas tran p1db_fall_90 when v(p1db)=0.9*vsup fall=1 td=8.4u

* SWITCHING LEVELS
* An NMOS switch is off with its gate below 10 % of the supply, since every switch source sits at
* vicm or above, and a transmission gate's PMOS is off with its gate above 90 %.
meas tran p1d_leave when v(p1d)=0.9*vsup fall=1 td=9u
meas tran p1db_leave when v(p1db)=0.1*vsup rise=1 td=9u
meas tran p1d_off when v(p1d)=0.1*vsup fall=1 td=9u
meas tran p1db_off when v(p1db)=0.9*vsup rise=1 td=9u
meas tran p2_on when v(p2)=0.1*vsup rise=1 td=9u
meas tran p2_off when v(p2)=0.1*vsup fall=1 td=10u
meas tran p2d_leave when v(p2d)=0.9*vsup fall=1 td=10u
meas tran p2db_leave when v(p2db)=0.1*vsup rise=1 td=10u
meas tran p2d_off when v(p2d)=0.1*vsup fall=1 td=10u
meas tran p2db_off when v(p2db)=0.9*vsup rise=1 td=10u
meas tran p1_on when v(p1)=0.1*vsup rise=1 td=10u

* ADC WINDOW
meas tran clk_fall when v(clk)=vhalf fall=1 td=9u
meas tran p2d_rise when v(p2d)=vhalf rise=1 td=9u
meas tran clk_rise when v(clk)=vhalf rise=1 td=10u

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
let lead1 = p1d_leave - p1_fall_10
let lead1b = p1db_leave - p1_fall_10
let lead2 = p2d_leave - p2_off
let lead2b = p2db_leave - p2_off
let break12 = p2_on - p1d_off
let break12b = p2_on - p1db_off
let break21 = p1_on - p2d_off
let break21b = p1_on - p2db_off
compose lead_list values $&lead1 $&lead1b $&lead2 $&lead2b
compose break_list values $&break12 $&break12b $&break21 $&break21b
let delay_edge_ns = vecmin(lead_list)*1e9
let gap_edge_ns = vecmin(break_list)*1e9
let p2d_rise_ns = (p2d_rise - clk_fall)*1e9
let p2d_hold_ns = (p2d_fall - clk_rise)*1e9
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
echo "delay_edge_ns = $&delay_edge_ns"
echo "gap_edge_ns = $&gap_edge_ns"
echo "p2d_rise_ns = $&p2d_rise_ns"
echo "p2d_hold_ns = $&p2d_hold_ns"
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
