tgate and nswitch on-resistance
vdd vdd 0 {vdd}
vsig sig 0 0.5
vtest a sig 1m
xtg a sig vdd 0 vdd 0 tgate
vvicm vg 0 0.3
vnsw b vg 1m
xnsw b vg vdd 0 nswitch

.control
dc vsig 0.37 0.77 0.005
let ron = -1m / i(vtest)
let ron_max = vecmax(ron)
echo "ron_max_ohm = $&ron_max"
op
let ron_nsw = -1m / i(vnsw)
echo "ron_nsw_ohm = $&ron_nsw"
.endc
.end
