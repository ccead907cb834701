nswitch on-resistance
vdd vdd 0 {vdd}

* The switch at vicm, which the bias divider sets to 0.225 vdd, swept from 0.1 V below it to 0.2 V
* above it
vvicm vicm 0 {0.225*vdd}
voffset sig vicm 0
vtest a sig 1m
xsw a sig vdd 0 nswitch

.control
dc voffset -0.1 0.2 0.005
let ron = -1m / i(vtest)
let ron_max = vecmax(ron)
echo "ron_max_ohm = $&ron_max"
meas dc ron_vicm_ohm find ron at=0
.endc
.end
