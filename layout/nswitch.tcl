# SETTINGS
set top nswitch
source layout/devices.tcl

# CELL
cellname create $top
load $top

# TAP
tap psub -0.5 0 0.5

# SWITCH
# One finger, gate contact towards the tap, so that a and b are mirror images about the gate.
single switch sg13_lv_nmos 2 0.13 bottom 0 0.85
set yg [dict get $dev switch ygate]
r metal1 -0.3 [expr {$yg - 0.08}] 0.3 [expr {$yg + 0.08}]

# PORTS
lassign [dict get $dev switch xs] xa xb
set y1 [expr {[dict get $dev switch ybot] + 0.07}]
set y2 [expr {[dict get $dev switch ytop] - 0.07}]
foreach {net x} [list a $xa b $xb] {
    r metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    pin $net metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}
pin g metal1 -0.3 [expr {$yg - 0.08}] 0.3 [expr {$yg + 0.08}]
pin vss metal1 -0.47 0.03 0.47 0.33

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/nswitch.gds
quit -noprompt
