# SETTINGS
set top clkgen
source layout/devices.tcl

set pairs {clk_b clk phase1 phase2 phase1_b phase2_b delay1 delay2 delay1_b delay2_b delay1_q delay2_q
           nor1_stack nor2_stack p1 p2 p1d p2d p1db p2db p1db_stack p2db_stack}

# CELL
cellname create $top
load $top
set nmos sg13_lv_nmos
set pmos sg13_lv_pmos

# MIRRORED DEVICES
# Every device of phase 1 stands left of the axis and its phase 2 twin is its mirror image on the
# right, drawn by flipping the generator's cell. A flipped device with an odd number of fingers has
# its drain strip on the right, so its strips are wired with drain and source exchanged.
set flipped {}
proc other {net} {
    global pairs
    set i [lsearch -exact $pairs $net]
    if {$i < 0} { return $net }
    return [lindex $pairs [expr {$i ^ 1}]]
}
proc twin_of {name} { return [string map {1 2} $name] }

proc twin {name type W L nf x y} {
    global dev flipped
    set mirror [twin_of $name]
    mos $name $type $W $L $nf $x $y

    # The twin is drawn away from the first, because Magic drops a cell placed on an identical copy.
    mos $mirror $type $W $L $nf [expr {$x + 200}] $y
    select cell $mirror
    sideways
    select clear
    set first [expr {$nf == 1 ? "D" : "D0"}]
    set xd [lindex [at $mirror $first] 0]
    select cell $mirror
    move [g [expr {-$x - $xd}]]um 0
    select clear
    set left [dict get $dev $name]
    set xs [lsort -real [lmap v [dict get $left xs] {g [expr {-$v}]}]]
    dict set dev $mirror [dict replace $left xs $xs]
    if {$nf % 2} { lappend flipped $mirror }
}

# mirrored_row Y MIDDLE ITEMS: a device on the axis (or none) and the twins of ITEMS, listed from
# the axis outwards, with the bottoms of their diffusions at Y
proc mirrored_row {y middle items} {
    global GAP
    set x [expr {-$GAP/2.0}]
    if {[llength $middle]} {
        lassign $middle name type W L nf
        set span [expr {$nf*($L + 0.38)}]
        mos $name $type $W $L $nf [g [expr {-$span/2.0}]] $y
        set x [expr {-$span/2.0 - $GAP}]
    }
    foreach item $items {
        lassign $item name type W L nf
        set span [expr {$nf*($L + 0.38)}]
        twin $name $type $W $L $nf [g [expr {$x - $span}]] $y
        set x [expr {$x - $span - $GAP}]
    }
}

# Wiring of a device and its twin, the twin on the other phase's nets
proc sd_twin {d ch dnet snet} {
    global flipped
    sd $d $ch $dnet $snet
    set mirror [twin_of $d]
    if {$mirror in $flipped} {
        sd $mirror $ch [other $snet] [other $dnet]
    } else {
        sd $mirror $ch [other $dnet] [other $snet]
    }
}
proc gate_twin {d ch net} {
    gate $d $ch $net left
    gate [twin_of $d] $ch [other $net] right
}

# gate_down DEVICE CHANNEL NET SIDE: the gate bar out to one end and down to the net's track
proc gate_down {d ch net side} {
    global dev W
    set xs [dict get $dev $d xs]
    set yg [dict get $dev $d ygate]
    if {$side eq "right"} {
        set xe [expr {[lindex $xs end] + 0.55}]
        set x0 [expr {[lindex $xs end] - 0.3}]
    } else {
        set xe [expr {[lindex $xs 0] - 0.55}]
        set x0 [expr {[lindex $xs 0] + 0.3}]
    }
    r metal1 [expr {min($x0,$xe)}] [expr {$yg-0.08}] [expr {max($x0,$xe)}] [expr {$yg+0.08}]
    r metal1 [expr {$xe-0.155}] [expr {$yg-0.155}] [expr {$xe+0.155}] [expr {$yg+0.155}]
    via 1 $xe $yg
    set yt [ty $ch $net]
    wire metal2 $net [expr {$xe-$W/2}] [expr {$yt-0.16}] [expr {$xe+$W/2}] [expr {$yg+0.155}]
    via 2 $xe $yt
    drop $ch $net $xe
}
proc gate_down_twin {d ch net} {
    gate_down $d $ch $net left
    gate_down [twin_of $d] $ch [other $net] right
}

# One tap strip under a row, tied at both ends to the channel below
proc row_tap {kind names ch net} {
    global dev
    lassign [span {*}$names] x1 x2
    set y [g [expr {[dict get $dev [lindex $names 0] ybot] - 1.06}]]
    tap $kind [expr {$x1 - 1.6}] $y [expr {$x2 + 1.6}]
    stub $ch $net [expr {$x1 - 1.1}] [expr {$y + 0.18}]
    stub $ch $net [expr {$x2 + 1.1}] [expr {$y + 0.18}]
}
proc names_of {middle items} {
    set names {}
    if {[llength $middle]} { lappend names [lindex $middle 0] }
    foreach item $items { lappend names [lindex $item 0] [twin_of [lindex $item 0]] }
    return $names
}

# DRIVER NMOS ROW
# Output drivers and the devices that hold the lines in sleep, the run inverter on the axis
set y 0
set c1 [channel c1 $y {vss p1db_stack/p2db_stack p1db/p2db p1d/p2d p1/p2 run_b}]
set n2 [g [expr {$c1 + 1.66}]]
set n2_items [list \
    [list n_p1 $nmos 0.5 0.13 1] [list n_p1_rest $nmos 0.5 0.13 1] [list n_p1d $nmos 1 0.13 1] \
    [list n_p1d_rest $nmos 0.5 0.13 1] [list n_p1db $nmos 1.5 0.13 1] [list n_p1db_run $nmos 1.5 0.13 1]]
set n2_middle [list n_run_b $nmos 0.5 0.13 1]
mirrored_row $n2 $n2_middle $n2_items
set row_n2 [names_of $n2_middle $n2_items]
sd n_run_b c1 run_b vss
sd_twin n_p1 c1 p1 vss
sd_twin n_p1_rest c1 p1 vss
sd_twin n_p1d c1 p1d vss
sd_twin n_p1d_rest c1 p1d vss
sd_twin n_p1db c1 p1db p1db_stack
sd_twin n_p1db_run c1 p1db_stack vss

# LOGIC NMOS ROW
# Latch, phase inverter and delay chain, the clk inverter on the axis. The slow inverter stands
# at the outer end, so that every other device lies over its PMOS partner.
set y [top_of {*}$row_n2]
set c2 [channel c2 [expr {$y + 0.6}] {run run_b phase1_b/phase2_b delay1_b/delay2_b delay1_q/delay2_q delay1/delay2 phase1/phase2 clk_b vss}]
gate n_run_b c2 run right
gate_twin n_p1 c2 phase1_b
gate_twin n_p1_rest c2 run_b
gate_twin n_p1d c2 delay1_b
gate_twin n_p1d_rest c2 run_b
gate_twin n_p1db c2 delay1_q
gate_twin n_p1db_run c2 run
set n1 [g [expr {$c2 + 1.66}]]
set n1_items [list \
    [list n_nor1_a $nmos 0.5 1 1] [list n_nor1_b $nmos 0.5 1 1] [list n_phase1_b $nmos 0.5 1 1] \
    [list n_delay1_q $nmos 0.5 1 1] [list n_delay1_b $nmos 0.5 1 1] [list n_slow1 $nmos 0.5 5 1]]
set n1_middle [list n_clk_b $nmos 0.5 1 1]
mirrored_row $n1 $n1_middle $n1_items
set row_n1 [names_of $n1_middle $n1_items]
sd n_clk_b c2 clk_b vss
sd_twin n_nor1_a c2 phase1 vss
sd_twin n_nor1_b c2 phase1 vss
sd_twin n_phase1_b c2 phase1_b vss
sd_twin n_delay1_q c2 delay1_q vss
sd_twin n_delay1_b c2 delay1_b vss
sd_twin n_slow1 c2 delay1 vss

# LOGIC PMOS ROW
# The same devices as the row below, gates down to the channel between the two rows
set y [top_of {*}$row_n1]
set c3 [channel c3 [expr {$y + 0.6}] {clk p1d p2d clk_b phase1/phase2 phase1_b/phase2_b delay1/delay2 delay1_b/delay2_b delay1_q/delay2_q nor1_stack/nor2_stack vcore vdd}]
gate n_clk_b c3 clk right
gate_twin n_nor1_a c3 clk_b
gate_twin n_nor1_b c3 p2d
gate_twin n_phase1_b c3 phase1
gate_twin n_delay1_q c3 delay1_b
gate_twin n_delay1_b c3 delay1
gate_twin n_slow1 c3 phase1_b
set p1_row [g [expr {$c3 + 1.66}]]
set p1_items [list \
    [list p_nor1_a $pmos 1 1 1] [list p_nor1_b $pmos 1 1 1] [list p_phase1_b $pmos 1 1 1] \
    [list p_delay1_q $pmos 1 1 1] [list p_delay1_b $pmos 1 1 1] [list p_slow1 $pmos 0.5 2.5 1]]
set p1_middle [list p_clk_b $pmos 1 1 1]
mirrored_row $p1_row $p1_middle $p1_items
set row_p1 [names_of $p1_middle $p1_items]
sd p_clk_b c3 clk_b vcore
sd_twin p_nor1_a c3 nor1_stack vcore
sd_twin p_nor1_b c3 phase1 nor1_stack
sd_twin p_phase1_b c3 phase1_b vcore
sd_twin p_delay1_q c3 delay1_q vcore
sd_twin p_delay1_b c3 delay1_b vcore
sd_twin p_slow1 c3 delay1 vcore
gate_down p_clk_b c3 clk right
gate_down_twin p_nor1_a c3 clk_b
gate_down_twin p_nor1_b c3 p2d
gate_down_twin p_phase1_b c3 phase1
gate_down_twin p_delay1_q c3 delay1_b
gate_down_twin p_delay1_b c3 delay1
gate_down_twin p_slow1 c3 phase1_b

# DRIVER PMOS ROW
# The header in two halves about the run inverter's PMOS
set y [top_of {*}$row_p1]
set c4 [channel c4 [expr {$y + 0.6}] {p1/p2 p1d/p2d p1db/p2db run_b vcore vdd}]
set p2_row [g [expr {$c4 + 1.66}]]
set p2_items [list \
    [list p_head1 $pmos 16 0.5 4] [list p_p1 $pmos 1 0.13 1] [list p_p1d $pmos 2 0.13 1] \
    [list p_p1db $pmos 1.5 0.13 1] [list p_p1db_rest $pmos 0.5 0.13 1]]
set p2_middle [list p_run_b $pmos 0.5 0.13 1]
mirrored_row $p2_row $p2_middle $p2_items
set row_p2 [names_of $p2_middle $p2_items]
sd p_run_b c4 run_b vdd
sd_twin p_head1 c4 vcore vdd
sd_twin p_p1 c4 p1 vcore
sd_twin p_p1d c4 p1d vcore
sd_twin p_p1db c4 p1db vdd
sd_twin p_p1db_rest c4 p1db vdd
set y [top_of {*}$row_p2]
set c5 [channel c5 [expr {$y + 0.6}] {phase1_b/phase2_b delay1_b/delay2_b delay1_q/delay2_q run run_b}]
gate p_run_b c5 run right
gate_twin p_head1 c5 run_b
gate_twin p_p1 c5 phase1_b
gate_twin p_p1d c5 delay1_b
gate_twin p_p1db c5 delay1_q
gate_twin p_p1db_rest c5 run

# TAPS AND WELL
row_tap psub $row_n2 c1 vss
row_tap psub $row_n1 c2 vss
row_tap nsub $row_p1 c3 vdd
row_tap nsub $row_p2 c4 vdd
lassign [span {*}$row_p1 {*}$row_p2] x1 x2
r nwell [expr {$x1 - 3.0}] [expr {$p1_row - 1.6}] [expr {$x2 + 3.0}] [expr {[top_of {*}$row_p2] + 0.6}]

# DELAY CAPACITORS
# One under each half, its top plate rising on a top-metal1 tab to the delay node's trunk and its
# bottom plate widened downwards onto the vss strap.
set x_delay 15.2
set cap_y -14.74
foreach {name sign} {c_delay1 -1 c_delay2 1} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 10 l 10 nx 1 ny 1
    select cell $name
    move [g [expr {$sign*$x_delay - 5.6}]]um ${cap_y}um
    select clear
}
set plate_top [g [expr {$cap_y + 10.4}]]
set pad_y [g [expr {$plate_top + 1.7}]]
set y_via [g [expr {$pad_y + 0.82}]]
set vss_y [g [expr {$cap_y - 1.6}]]
foreach x [list [expr {-$x_delay}] $x_delay] {
    r metal6 [expr {$x - 0.82}] [expr {$plate_top - 0.5}] [expr {$x + 0.82}] [expr {$pad_y + 1.64}]
    r metal5 [expr {$x - 0.82}] $pad_y [expr {$x + 0.82}] [expr {$pad_y + 1.64}]
    r via5 [expr {$x - 0.5}] [expr {$y_via - 0.5}] [expr {$x + 0.5}] [expr {$y_via + 0.5}]
    via 4 $x $y_via
    r metal5 [expr {$x - 5.6}] $vss_y [expr {$x + 5.6}] [expr {$cap_y + 0.5}]
    foreach dx {-4.6 -2.3 0 2.3 4.6} { via 4 [expr {$x + $dx}] [expr {$vss_y + 0.5}] }
}
wire metal4 delay1 [expr {-$x_delay - 0.11}] [expr {$y_via - 0.3}] [expr {-$x_delay + 0.11}] [ty c2 delay1]
wire metal4 delay2 [expr {$x_delay - 0.11}] [expr {$y_via - 0.3}] [expr {$x_delay + 0.11}] [ty c2 delay2]

# TRUNKS
# Each net of phase 1 on a metal4 trunk left of the axis, its twin's at the mirrored place
foreach {net x chs} {
    p1 3.0 {c1 c4}
    p1d 6.2 {c1 c3 c4}
    p1db 10.0 {c1 c4}
    phase1 4.4 {c2 c3}
    phase1_b 7.6 {c2 c3 c5}
    delay1 15.2 {c2 c3}
    delay1_b 12.8 {c2 c3 c5}
    delay1_q 11.4 {c2 c3 c5}
} {
    trunk $net [expr {-$x}] $chs
    trunk [other $net] $x $chs
}
trunk clk_b -1.2 {c2 c3}
trunk clk 1.2 {c3}
trunk run 0 {c2 c5}
set x_supply 24.0
foreach s {-1 1} {
    trunk run_b [expr {$s*2.0}] {c1 c2 c4 c5}
    trunk vcore [expr {$s*17.6}] {c3 c4}
    trunk vss [expr {$s*$x_supply}] {c1 c2} 1.0
    trunk vdd [expr {$s*$x_supply}] {c3 c4} 1.0
}

# SUPPLY STRAPS
# vss along the bottom under the capacitors, vdd along the top
set vdd_y [g [expr {$c5 + 1.5}]]
wire metal4 vss [expr {-$x_supply - 0.5}] [expr {$vss_y - 0.5}] [expr {$x_supply + 0.5}] [expr {$vss_y + 1.5}]
wire metal4 vdd [expr {-$x_supply - 0.5}] $vdd_y [expr {$x_supply + 0.5}] [expr {$vdd_y + 2.0}]
foreach x [list [expr {-$x_supply}] $x_supply] {
    wire metal4 vss [expr {$x - 0.5}] [expr {$vss_y + 1.0}] [expr {$x + 0.5}] [ty c1 vss]
    wire metal4 vdd [expr {$x - 0.5}] [ty c4 vdd] [expr {$x + 0.5}] [expr {$vdd_y + 0.5}]
}

# WIRES
draw_tracks
draw_trunks
if {[check_wires] > 0} {
    puts stderr "layout/clkgen.tcl: nets would touch; nothing written"
    quit -noprompt
}

# PORTS
# Signal ports on the top ends of their trunks, supplies on their straps
foreach net {clk run p1 p1d p1db p2 p2d p2db} {
    foreach spec $trunks {
        lassign $spec name x chs
        if {$name ne $net} continue
        set y [expr {[tcl::mathfunc::max {*}[lmap ch $chs {ty $ch $net}]] + 0.4}]
        pin $net metal4 [expr {$x - 0.11}] [expr {$y - 0.6}] [expr {$x + 0.11}] $y
        break
    }
}
pin vss metal4 [expr {-$x_supply - 0.5}] [expr {$vss_y - 0.5}] [expr {$x_supply + 0.5}] [expr {$vss_y + 1.5}]
pin vdd metal4 [expr {-$x_supply - 0.5}] $vdd_y [expr {$x_supply + 0.5}] [expr {$vdd_y + 2.0}]

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/clkgen.gds
quit -noprompt
