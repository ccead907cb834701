# SETTINGS
set top tgate
source layout/devices.tcl

# CELL
cellname create $top
load $top

# DEVICES
# One finger each on one vertical axis, the NMOS gate contact towards the p-tap below and the
# PMOS one towards the n-tap above, so that a (drains, left) and b (sources, right) are mirror
# images and meet between the two devices.
tap psub -0.59 0 0.59
single n sg13_lv_nmos 4 0.5 bottom 0 0.85
single p sg13_lv_pmos 4 0.25 top 0 5.5
tap nsub -0.5 10.0 0.5
r nwell -0.8 5.16 0.8 10.62

# GATES
foreach d {n p} {
    set yg [dict get $dev $d ygate]
    r metal1 -0.3 [expr {$yg - 0.08}] 0.3 [expr {$yg + 0.08}]
}

# SOURCE AND DRAIN
lassign [dict get $dev n xs] xn_a xn_b
lassign [dict get $dev p xs] xp_a xp_b
set y1 [expr {[dict get $dev n ytop] - 0.25}]
set y2 [expr {[dict get $dev p ybot] + 0.2}]
r metal1 [expr {$xn_a - 0.13}] $y1 [expr {$xp_a + 0.13}] $y2
r metal1 [expr {$xp_b - 0.13}] $y1 [expr {$xn_b + 0.13}] $y2

# PORTS
pin a metal1 [expr {$xn_a - 0.13}] $y1 [expr {$xp_a + 0.13}] $y2
pin b metal1 [expr {$xp_b - 0.13}] $y1 [expr {$xn_b + 0.13}] $y2
foreach {net d} {g n gb p} {
    set yg [dict get $dev $d ygate]
    pin $net metal1 -0.3 [expr {$yg - 0.08}] 0.3 [expr {$yg + 0.08}]
}
pin vss metal1 -0.56 0.03 0.56 0.33
pin vdd metal1 -0.47 10.03 0.47 10.33

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/tgate.gds
quit -noprompt
