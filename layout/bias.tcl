# SETTINGS
set top bias
source layout/devices.tcl

# CELL
cellname create $top
load $top
set nmos sg13_lv_nmos
set pmos sg13_lv_pmos

# DIVIDER ROW
# One row of unit rppd segments. Capitals are the divider's units and lower case the reset leg's
# (top, mid and bottom sections), D an end dummy on vss. Every section has its centroid on the axis
# and its second moment within 1.2 % of the row's, so a linear gradient leaves the taps' ratios
# alone and a bow moves them by little.
set pattern DDTBmtTbmMTBTbtMMTTBtTtMtMTBMTTtMTBBTtmMTbTBTmtMTMbTBmtTMtTmBTMbBTtTBMTtTtmMBTMTtbTmBMbTTtBMmTtTMBTtbTTBMmtTbTmMMBTtTtTBMDD

# Section: schematic name, first and last net, and the side of its first unit that takes the
# first net. Each chain runs left to right and turns at every unit, so an odd section ends on
# the other side.
set sections {
    T {top divider_top vocm bottom}
    M {mid vocm vicm top}
    B {bot vicm vss top}
    t {leg_top leg_top vocm top}
    m {leg_mid vocm leg_mid top}
    b {leg_bot vicm leg_bot top}
}
set unit_l 3.4
set units [string length $pattern]

# Terminal tracks below the row, then one link track a section on each side of it
set y 0
set cd0 [channel cd0 $y {vss divider_top leg_mid leg_bot}]
set link_y {}
set k 0
foreach {letter spec} $sections {
    dict set link_y bottom $letter [g [expr {$cd0 + 1.0 + $k*$PITCH}]]
    incr k
}
set div_bottom [g [expr {$cd0 + 1.0 + ($k - 1)*$PITCH + 0.9}]]

box 0 0 0 0
magic::gencell sg13g2::rppd div w 0.5 l $unit_l nx $units snake 0 guard 0 bar 0 vias 0
select cell div
units internal
set b [box values]
units microns
move [g [expr {-0.0025*([lindex $b 0] + [lindex $b 2])}]]um [g [expr {$div_bottom - 0.005*[lindex $b 1]}]]um
select clear
set div_top [g [expr {$div_bottom + 0.005*([lindex $b 3] - [lindex $b 1])}]]

set k 0
foreach {letter spec} $sections {
    dict set link_y top $letter [g [expr {$div_top + 0.9 + $k*$PITCH}]]
    incr k
}

set cd1 [channel cd1 [g [expr {$div_top + 0.9 + 6*$PITCH + 0.5}]] {vss vocm vicm leg_top - vcn casc casc_mid}]

# Unit I's terminal on SIDE
proc end_of {i side} {
    return [at div [expr {$side eq "top" ? "R1_$i" : "R2_$i"}]]
}
proc other {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }

# A metal1 terminal up or down on metal2 to the metal3 track at YT
proc tab {net x y yt} {
    global W
    r metal1 [expr {$x-0.155}] [expr {$y-0.155}] [expr {$x+0.155}] [expr {$y+0.155}]
    via 1 $x $y
    if {$yt > $y} {
        wire metal2 $net [expr {$x-$W/2}] [expr {$y-0.155}] [expr {$x+$W/2}] [expr {$yt+0.16}]
    } else {
        wire metal2 $net [expr {$x-$W/2}] [expr {$yt-0.16}] [expr {$x+$W/2}] [expr {$y+0.155}]
    }
    via 2 $x $yt
}

# Each section's chain: its ends on the channel tracks, its inner nodes on the link tracks with
# their schematic names, so that the extraction keeps every unit apart.
set labels {}
foreach {letter spec} $sections {
    lassign $spec name first last side
    set members {}
    for {set i 0} {$i < $units} {incr i} {
        if {[string index $pattern $i] eq $letter} { lappend members $i }
    }
    set n [llength $members]
    lassign [end_of [lindex $members 0] $side] x y
    stub [expr {$side eq "top" ? "cd1" : "cd0"}] $first $x $y
    for {set j 1} {$j < $n} {incr j} {
        set side [other $side]
        set net ${name}_$j
        set yt [dict get $link_y $side $letter]
        lassign [end_of [lindex $members [expr {$j-1}]] $side] x1 y1
        lassign [end_of [lindex $members $j] $side] x2 y2
        tab $net $x1 $y1 $yt
        tab $net $x2 $y2 $yt
        wire metal3 $net [expr {$x1-0.16}] [expr {$yt-$W/2}] [expr {$x2+0.16}] [expr {$yt+$W/2}]
        lappend labels [list $net [expr {($x1+$x2)/2.0}] $yt]
    }
    set side [other $side]
    lassign [end_of [lindex $members end] $side] x y
    stub [expr {$side eq "top" ? "cd1" : "cd0"}] $last $x $y
}

# CASCODE RESISTOR
# Two straight units turned along the row, one above the other and offset to either side, so that
# every end drops to the channel above the divider clear of the other unit
set casc_top [g [expr {$cd1 + 1.3}]]
res casc_2 1 75 12 $casc_top clockwise
res casc_1 1 75 -12 [g [expr {$casc_top + 2.0}]] clockwise

# CORE RESISTOR
set core_top [g [expr {$casc_top + 4.0}]]
res core 1 71.5 0 $core_top clockwise 1.0

# Divider dummies, then the ends of both resistors
for {set i 0} {$i < $units} {incr i} {
    if {[string index $pattern $i] ne "D"} continue
    lassign [end_of $i top] x y
    stub cd1 vss $x $y
    lassign [end_of $i bottom] x y
    stub cd0 vss $x $y
}
set c1 [channel c1 [g [expr {$core_top + 0.8}]] {degen vss - core_b core_a sink1 sink2 sink3}]
foreach {inst end ch net} {core R1 c1 degen core R2 c1 vss} {
    lassign [at $inst $end] x y
    stub $ch $net $x $y
}
foreach {inst left right} {casc_1 vcn casc_mid casc_2 casc_mid casc} {
    set ends [lsort -real -index 0 [list [at $inst R1] [at $inst R2]]]
    stub cd1 $left {*}[lindex $ends 0]
    stub cd1 $right {*}[lindex $ends 1]
}
lappend labels [list casc_mid 0 [ty cd1 casc_mid]]

# CORE AND SINK ROW
# Units of two 4 um fingers, sources outside. The two A units among the eight B units, with the
# sinks' units beside them on both sides, give every device its centroid on the axis.
set n1 [g [expr {$c1 + 1.66}]]
set unit [list $nmos 8 1 2]
set core_items [list [list dummy_n1_l $nmos 4 1 1]]
set core_names {}
set counts {}
foreach code {1 2 3 1 2 3 B B A B B B B A B B 3 2 1 3 2 1} {
    set name [expr {[string is integer $code] ? "o$code" : [string tolower $code]}]
    dict incr counts $name
    lappend core_names ${name}_[dict get $counts $name]
    lappend core_items [list [lindex $core_names end] {*}$unit]
}
lappend core_items [list dummy_n1_r $nmos 4 1 1]
row $n1 0 $core_items
set row_n1 [list dummy_n1_l {*}$core_names dummy_n1_r]
foreach d $core_names {
    switch -glob $d {
        a_* { sd $d c1 vss core_a }
        b_* { sd $d c1 degen core_b }
        o* { sd $d c1 vss sink[string index $d 1] }
    }
}

# CASCODES, SWITCHES AND LOGIC
set y [top_of {*}$row_n1]
set c2 [channel c2 [g [expr {$y + 0.6}]] {nbias - vss - leg_bot leg leg_mid vicm leg_stack leg_b en_b ibias1 sink1 ibias2 sink2 core_a core_b ibias3 sink3 casc vcn kick pbias}]
dummy dummy_n1_l c1 c2 vss left
dummy dummy_n1_r c1 c2 vss right
gates c2 nbias {*}$core_names
set n2 [g [expr {$c2 + 1.66}]]
set small [list $nmos 0.5 0.13 1]
row $n2 0 [list \
    [list n_leg_bot $nmos 3 0.13 1] [list n_leg_mid $nmos 4 0.13 1] [list n_leg {*}$small] \
    [list n_leg_en {*}$small] [list n_leg_rst {*}$small] [list n_en_b {*}$small] \
    [list n_k1 $nmos 8 0.13 2] [list n_k2 $nmos 8 0.13 2] [list n_ak $nmos 4 0.13 1] \
    [list n_bk $nmos 4 0.13 1] {gap 1.2} [list n_k3 $nmos 8 0.13 2] [list n_c $nmos 4 0.13 1] \
    [list n_off_n {*}$small] [list n_off_c {*}$small] [list n_sense {*}$small] [list n_kick $nmos 1 0.13 1]]
set row_n2 {n_leg_bot n_leg_mid n_leg n_leg_en n_leg_rst n_en_b n_k1 n_k2 n_ak n_bk n_k3 n_c n_off_n n_off_c n_sense n_kick}
sd n_leg_bot c2 leg_bot vss
sd n_leg_mid c2 leg_mid vicm
sd n_leg c2 leg vss
sd n_leg_en c2 leg_stack vss
sd n_leg_rst c2 leg_b leg_stack
sd n_en_b c2 en_b vss
sd n_k1 c2 ibias1 sink1
sd n_k2 c2 ibias2 sink2
sd n_ak c2 nbias core_a
sd n_bk c2 pbias core_b
sd n_k3 c2 ibias3 sink3
sd n_c c2 casc vss
sd n_off_n c2 nbias vss
sd n_off_c c2 vcn vss
sd n_sense c2 kick vss
sd n_kick c2 pbias vss

# HEADER, SWITCHES AND LOGIC
set y [top_of {*}$row_n2]
set c3 [channel c3 [g [expr {$y + 0.6}]] {leg leg_b bias_en rst vcn casc en_b kick - vdd vcore divider_top leg_top}]
gates c3 leg n_leg_bot n_leg_mid
gates c3 leg_b n_leg
gates c3 bias_en n_leg_en n_en_b
gates c3 rst n_leg_rst
gates c3 vcn n_k1 n_k2 n_ak n_bk n_k3 n_sense
gates c3 casc n_c
gates c3 en_b n_off_n n_off_c
gates c3 kick n_kick
set p1 [g [expr {$c3 + 1.66}]]
set small [list $pmos 0.5 0.13 1]
row $p1 0 [list \
    [list p_head $pmos 4 0.5 1] [list p_div $pmos 4 0.5 1] [list p_leg_top $pmos 16 0.5 4] \
    [list p_en_b {*}$small] [list p_leg_rst {*}$small] [list p_leg_en {*}$small] [list p_leg {*}$small] \
    [list p_kick {*}$small]]
set row_p1 {p_head p_div p_leg_top p_en_b p_leg_rst p_leg_en p_leg p_kick}
sd p_head c3 vcore vdd
sd p_div c3 divider_top vdd
sd p_leg_top c3 vdd leg_top
sd p_en_b c3 en_b vdd
sd p_leg_rst c3 leg_b vdd
sd p_leg_en c3 leg_b vdd
sd p_leg c3 leg vdd
sd p_kick c3 kick vdd

# MIRRORS
# Single 2 um fingers in A B C C B A, dummies at the ends, in a well of their own on vcore
set y [top_of {*}$row_p1]
set c4 [channel c4 [g [expr {$y + 0.6}]] {en_b leg_b bias_en rst - nbias pbias vcn vcore}]
gates c4 en_b p_head p_div
gates c4 leg_b p_leg_top p_leg
gates c4 bias_en p_en_b p_leg_en p_kick
gates c4 rst p_leg_rst
set p2 [g [expr {$c4 + 1.66}]]
set mirror [list $pmos 2 2 1]
row $p2 0 [list [list dummy_p2_l {*}$mirror] [list p_a_1 {*}$mirror] [list p_b_1 {*}$mirror] \
    [list p_c_1 {*}$mirror] [list p_c_2 {*}$mirror] [list p_b_2 {*}$mirror] [list p_a_2 {*}$mirror] \
    [list dummy_p2_r {*}$mirror]]
set row_p2 {dummy_p2_l p_a_1 p_b_1 p_c_1 p_c_2 p_b_2 p_a_2 dummy_p2_r}
sd dummy_p2_l c4 vcore vcore
foreach k {1 2} {
    sd p_a_$k c4 nbias vcore
    sd p_b_$k c4 pbias vcore
    sd p_c_$k c4 vcn vcore
}
sd dummy_p2_r c4 vcore vcore
set y [top_of {*}$row_p2]
set c5 [channel c5 [g [expr {$y + 0.6}]] {vcore pbias}]
gates c5 pbias p_a_1 p_b_1 p_c_1 p_c_2 p_b_2 p_a_2
gates c5 vcore dummy_p2_l dummy_p2_r

# TAPS AND WELLS
# One tap strip under each transistor row, tied at both ends to the channel below
proc row_tap {kind rw ch net} {
    global dev
    lassign [span {*}$rw] x1 x2
    set y [g [expr {[dict get $dev [lindex $rw 0] ybot] - 1.06}]]
    tap $kind [expr {$x1 - 1.6}] $y [expr {$x2 + 1.6}]
    stub $ch $net [expr {$x1 - 1.1}] [expr {$y + 0.18}]
    stub $ch $net [expr {$x2 + 1.1}] [expr {$y + 0.18}]
}
row_tap psub $row_n1 c1 vss
row_tap psub $row_n2 c2 vss
row_tap nsub $row_p1 c3 vdd
row_tap nsub $row_p2 c4 vcore

lassign [span {*}$row_p1] x1 x2
r nwell [expr {$x1 - 3.0}] [expr {$p1 - 1.6}] [expr {$x2 + 3.0}] [expr {[top_of {*}$row_p1] + 0.6}]
lassign [span {*}$row_p2] x1 x2
r nwell [expr {$x1 - 3.0}] [expr {$p2 - 1.6}] [expr {$x2 + 3.0}] [expr {[top_of {*}$row_p2] + 0.6}]

# BUSES
# Metal4 trunks of every net that spans channels. Those that reach the divider or the core row
# stand beyond the core row, the others just beyond the rows above it.
proc channels_of {net} {
    global drops
    set chs {}
    dict for {key xs} $drops {
        lassign $key ch n
        if {$n eq $net && $ch ni $chs} { lappend chs $ch }
    }
    return $chs
}
proc bus {nets x step} {
    foreach net $nets {
        trunk $net [g $x] [channels_of $net]
        set x [expr {$x + $step}]
    }
}
lassign [span {*}$row_n1] x1 x2
set edge [g [expr {max(-$x1, $x2) + 3.0}]]
lassign [span {*}$row_n2 {*}$row_p1 {*}$row_p2] x1 x2
set inner [g [expr {max(-$x1, $x2) + 3.0}]]
set outer_left {vocm vicm divider_top leg_top leg_mid leg_bot vcn casc}
set outer_right {core_a core_b sink1 sink2 sink3}
bus $outer_left [expr {-$edge}] -0.8
bus $outer_right $edge 0.8
bus {nbias pbias vcore kick leg leg_b} [expr {-$inner}] -0.8
bus {en_b bias_en rst ibias1 ibias2 ibias3} $inner 0.8
set x_supply [g [expr {$edge + [llength $outer_left]*0.8 + 1.6}]]
set vss_chs [channels_of vss]
set vdd_chs [channels_of vdd]
foreach s {-1 1} {
    trunk vss [expr {$s*$x_supply}] $vss_chs 2.0
    trunk vdd [expr {$s*($x_supply + 2.8)}] $vdd_chs 2.0
}

# SUPPLY STRAPS
set vss_y [g [expr {[ty cd0 vss] - 1.0}]]
wire metal4 vss [expr {-$x_supply - 1.0}] [expr {$vss_y - 2.0}] [expr {$x_supply + 1.0}] $vss_y
set vdd_y [g [expr {$c5 + 1.5}]]
wire metal4 vdd [expr {-$x_supply - 3.8}] $vdd_y [expr {$x_supply + 3.8}] [expr {$vdd_y + 2.0}]
foreach x [list [expr {-$x_supply}] $x_supply] {
    wire metal4 vss [expr {$x - 1.0}] [expr {$vss_y - 0.5}] [expr {$x + 1.0}] [ty cd0 vss]
}
foreach x [list [expr {-$x_supply - 2.8}] [expr {$x_supply + 2.8}]] {
    wire metal4 vdd [expr {$x - 1.0}] [ty c3 vdd] [expr {$x + 1.0}] [expr {$vdd_y + 0.5}]
}

# DECOUPLING CAPACITORS
# Four rows of four 28.8 um MIM units below the vss strap, vocm's in the upper two rows and vicm's
# in the lower two. Each pair of rows turns its top plates towards a top-metal1 bar between them,
# and its bottom plates away, onto the strap or onto metal5 bars that side strips join to it.
set side 28.8
set pitch [expr {$side + 2.4}]
set strap_bottom [expr {$vss_y - 2.0}]
set row_y [list [g [expr {$strap_bottom - 2.0 - $side/2.0}]]]
foreach gap {6.0 5.0 6.0} {
    lappend row_y [g [expr {[lindex $row_y end] - $side - $gap}]]
}
set cap_x [lmap k {-1.5 -0.5 0.5 1.5} {g [expr {$k*$pitch}]}]
set n 0
foreach y $row_y net {vocm vocm vicm vicm} {
    foreach x $cap_x {
        incr n
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim c_$n w $side l $side nx 1 ny 1
        select cell c_$n
        lassign [at c_$n C1] cx cy
        move [g [expr {$x - $cx}]]um [g [expr {$y - $cy}]]um
        select clear
    }
}
lassign $row_y ya yb yc yd
set half [expr {$side/2.0}]
set x_edge [expr {[lindex $cap_x end] + $half + 0.6}]

# Top plates: tabs into the bar between the rows of each net
foreach {upper lower net} [list $ya $yb vocm $yc $yd vicm] {
    set bar_y [g [expr {($upper - $half + $lower + $half)/2.0}]]
    r metal6 [expr {[lindex $cap_x 0] - 0.82}] [expr {$bar_y - 0.82}] [expr {[lindex $cap_x end] + 0.82}] [expr {$bar_y + 0.82}]
    foreach x $cap_x {
        r metal6 [expr {$x - 0.82}] [expr {$bar_y - 0.82}] [expr {$x + 0.82}] [expr {$upper - $half + 0.7}]
        r metal6 [expr {$x - 0.82}] [expr {$lower + $half - 0.7}] [expr {$x + 0.82}] [expr {$bar_y + 0.82}]
    }
    dict set plate_bar $net $bar_y
}

# Bottom plates: row A up onto the strap, rows B and C onto one bar between them, row D onto a
# bar below it, both bars held to the strap by a metal5 strip on each side
foreach x $cap_x {
    r metal5 [expr {$x - 0.5}] [expr {$ya + $half}] [expr {$x + 0.5}] [expr {$vss_y - 0.5}]
    via 4 $x [expr {$vss_y - 1.0}]
}
set mid_bar [g [expr {($yb - $half + $yc + $half)/2.0}]]
set low_bar [g [expr {$yd - $half - 2.0}]]
foreach x $cap_x {
    r metal5 [expr {$x - 0.5}] [expr {$mid_bar - 0.5}] [expr {$x + 0.5}] [expr {$yb - $half}]
    r metal5 [expr {$x - 0.5}] [expr {$yc + $half}] [expr {$x + 0.5}] [expr {$mid_bar + 0.5}]
    r metal5 [expr {$x - 0.5}] [expr {$low_bar - 0.5}] [expr {$x + 0.5}] [expr {$yd - $half}]
}
foreach y [list $mid_bar $low_bar] {
    r metal5 [expr {-$x_edge - 1.5}] [expr {$y - 0.5}] [expr {$x_edge + 1.5}] [expr {$y + 0.5}]
}
wire metal4 vss [expr {-$x_edge - 2.0}] [expr {$vss_y - 2.0}] [expr {$x_edge + 2.0}] $vss_y
foreach s {-1 1} {
    set x [expr {$s*($x_edge + 1.2)}]
    r metal5 [expr {$x - 0.5}] [expr {$low_bar - 0.5}] [expr {$x + 0.5}] [expr {$vss_y - 0.5}]
    via 4 $x [expr {$vss_y - 1.0}]
}

# Each net's bar runs out to the left of the array and rises on top-metal1 to just above cd1,
# then reaches its trunk on metal5 and drops onto it through via4.
set x_vocm [lindex [lsearch -inline -index 0 $trunks vocm] 1]
set x_vicm [lindex [lsearch -inline -index 0 $trunks vicm] 1]
set rise [dict create vocm [g [expr {-$x_edge - 4.0}]] vicm [g [expr {-$x_edge - 8.0}]]]
set land [dict create vocm [g [expr {[ty cd1 vocm] + 2.0}]] vicm [g [expr {[ty cd1 vicm] + 5.0}]]]
foreach {net x_trunk} [list vocm $x_vocm vicm $x_vicm] {
    set xr [dict get $rise $net]
    set yl [dict get $land $net]
    set y_bar [dict get $plate_bar $net]
    r metal6 [expr {$xr - 0.82}] [expr {$y_bar - 0.82}] [expr {[lindex $cap_x 0] + 0.82}] [expr {$y_bar + 0.82}]
    r metal6 [expr {$xr - 0.82}] [expr {$y_bar - 0.82}] [expr {$xr + 0.82}] [expr {$yl + 0.82}]
    r metal5 [expr {min($xr, $x_trunk) - 0.82}] [expr {$yl - 0.82}] [expr {max($xr, $x_trunk) + 0.82}] [expr {$yl + 0.82}]
    r via5 [expr {$xr - 0.5}] [expr {$yl - 0.5}] [expr {$xr + 0.5}] [expr {$yl + 0.5}]
    via 4 $x_trunk $yl
    wire metal4 $net [expr {$x_trunk - 0.11}] [ty cd1 $net] [expr {$x_trunk + 0.11}] [expr {$yl + 0.3}]
}

# WIRES
draw_tracks
draw_trunks
if {[check_wires] > 0} {
    puts stderr "layout/bias.tcl: nets would touch; nothing written"
    quit -noprompt
}

# LABELS
# The inner nodes of the divider and the cascode resistor
foreach item $labels {
    lassign $item net x y
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $net FreeSans 0.1 0 0 0 c metal3
}

# PORTS
foreach net {bias_en rst ibias1 ibias2 ibias3 vocm vicm} {
    lassign [lsearch -inline -index 0 $trunks $net] name x chs
    set y [expr {[tcl::mathfunc::max {*}[lmap ch $chs {ty $ch $net}]] + 0.4}]
    pin $net metal4 [expr {$x - 0.11}] [expr {$y - 0.6}] [expr {$x + 0.11}] $y
}
pin vss metal4 [expr {-$x_supply - 1.0}] [expr {$vss_y - 2.0}] [expr {$x_supply + 1.0}] $vss_y
pin vdd metal4 [expr {-$x_supply - 3.8}] $vdd_y [expr {$x_supply + 3.8}] [expr {$vdd_y + 2.0}]

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/bias.gds
quit -noprompt
