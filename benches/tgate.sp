tgate on-resistance
vdd vdd 0 {vdd}
vsig sig 0 0.5
vtest a sig 1m
xtg a sig vdd 0 vdd 0 tgate

.control
dc vsig 0.37 0.77 0.005
let ron = -1m / i(vtest)
let ron_max = vecmax(ron)
echo "ron_max_ohm = $&ron_max"
.endc
.end
