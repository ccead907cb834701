# SETTINGS
set top inbuf
source layout/devices.tcl

set x_in 0                        ;# input inverter
set x_slow 1.4                    ;# long devices of the output stage
set x_out 2.7                     ;# short devices of the output stage
set y_via_n 0.7                   ;# vias and stack wire below the NMOS row
set y_n 1.0                       ;# NMOS diffusion bottom
set y_gate 1.95                   ;# metal2 of mid and metal1 gate bus between the rows
set y_p 2.6                       ;# PMOS diffusion bottom
set y_via_p [expr {$y_p + 1.3}]   ;# vias and stack wire above the PMOS row
set y_ntap [expr {$y_p + 1.7}]

# CELL
cellname create $top
load $top

# DEVICES
# Three columns, each an NMOS under a PMOS with their gate contacts facing each other. The output
# stage's short and long devices sit side by side, so the stack nodes join on metal1 outside the
# rows, and y leaves from the right-hand strips.
single n_in sg13_lv_nmos 0.3 0.13 top $x_in $y_n
single p_in sg13_lv_pmos 0.3 0.13 bottom $x_in $y_p
single n_slow sg13_lv_nmos 0.3 0.5 top $x_slow $y_n
single p_slow sg13_lv_pmos 1 0.5 bottom $x_slow $y_p
single n_out sg13_lv_nmos 0.3 0.13 top $x_out $y_n
single p_out sg13_lv_pmos 1 0.13 bottom $x_out $y_p

# WELL AND TAPS
tap psub -0.7 0 3.4
r nwell -0.8 [expr {$y_p - 0.65}] 3.5 [expr {$y_ntap + 0.66}]
tap nsub -0.5 $y_ntap 3.2

# GATES
# Each column's two gate contacts joined on metal1. a stays on its own column, and mid reaches
# the output stage's bus on metal2.
foreach {d_n d_p} {n_in p_in n_slow p_slow n_out p_out} {
    set x [dict get $dev $d_n xs]
    set x [expr {([lindex $x 0] + [lindex $x 1]) / 2.0}]
    r metal1 [expr {$x - 0.13}] [expr {[dict get $dev $d_n ygate] - 0.08}] [expr {$x + 0.13}] [expr {[dict get $dev $d_p ygate] + 0.08}]
}
r metal1 $x_slow [expr {$y_gate - 0.08}] $x_out [expr {$y_gate + 0.08}]
r metal1 [expr {$x_slow - 0.155}] [expr {$y_gate - 0.155}] [expr {$x_slow + 0.155}] [expr {$y_gate + 0.155}]
via 1 $x_slow $y_gate

# STRIPS
lassign [dict get $dev n_in xs] x_in_l x_in_r
lassign [dict get $dev n_slow xs] x_slow_l x_slow_r
lassign [dict get $dev n_out xs] x_out_l x_out_r
set top_n [expr {$y_n + 0.23}]
set bot_p [expr {$y_p + 0.07}]

# strip X Y1 Y2: a strip's metal1 drawn on from its diffusion to Y
proc strip {x y1 y2} { r metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}] }

# Rails
strip $x_in_r 0.03 $top_n
strip $x_slow_l 0.03 $top_n
strip $x_in_r $bot_p [expr {$y_ntap + 0.33}]
strip $x_slow_l $bot_p [expr {$y_ntap + 0.33}]

# Stack nodes
strip $x_slow_r [expr {$y_via_n - 0.08}] $top_n
strip $x_out_l [expr {$y_via_n - 0.08}] $top_n
r metal1 [expr {$x_slow_r - 0.13}] [expr {$y_via_n - 0.08}] [expr {$x_out_l + 0.13}] [expr {$y_via_n + 0.08}]
strip $x_slow_r $bot_p [expr {$y_via_p + 0.08}]
strip $x_out_l $bot_p [expr {$y_via_p + 0.08}]
r metal1 [expr {$x_slow_r - 0.13}] [expr {$y_via_p - 0.08}] [expr {$x_out_l + 0.13}] [expr {$y_via_p + 0.08}]

# mid and y: metal2 from a via below the NMOS strip to one above the PMOS strip
foreach x [list $x_in_l $x_out_r] {
    strip $x [expr {$y_via_n - 0.155}] $top_n
    strip $x $bot_p [expr {$y_via_p + 0.155}]
    r metal1 [expr {$x - 0.155}] [expr {$y_via_n - 0.155}] [expr {$x + 0.155}] [expr {$y_via_n + 0.155}]
    r metal1 [expr {$x - 0.155}] [expr {$y_via_p - 0.155}] [expr {$x + 0.155}] [expr {$y_via_p + 0.155}]
    via 1 $x $y_via_n
    via 1 $x $y_via_p
    r metal2 [expr {$x - $W/2}] [expr {$y_via_n - 0.155}] [expr {$x + $W/2}] [expr {$y_via_p + 0.155}]
}
r metal2 [expr {$x_in_l - $W/2}] [expr {$y_gate - $W/2}] [expr {$x_slow + 0.155}] [expr {$y_gate + $W/2}]

# PORTS
pin a metal1 [expr {$x_in - 0.13}] [expr {$y_gate - 0.3}] [expr {$x_in + 0.13}] [expr {$y_gate + 0.3}]
pin y metal2 [expr {$x_out_r - $W/2}] [expr {$y_gate - 0.3}] [expr {$x_out_r + $W/2}] [expr {$y_gate + 0.3}]
pin vss metal1 -0.67 0.03 3.37 0.33
pin vdd metal1 -0.47 [expr {$y_ntap + 0.03}] 3.17 [expr {$y_ntap + 0.33}]

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/inbuf.gds
quit -noprompt
