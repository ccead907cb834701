# SETTINGS
set W 0.22                       ;# metal2 to metal4 wire width
set PITCH 0.5                    ;# track pitch
set GAP 1.4                      ;# last strip of one device to first strip of the next

# GEOMETRY
proc g {v} { return [expr {round($v*200.0)/200.0}] }
proc r {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc via {n x y} {
    r via$n [expr {$x-0.105}] [expr {$y-0.105}] [expr {$x+0.105}] [expr {$y+0.105}]
}

# Every metal2 column, metal3 track and metal4 trunk is kept with its net, so that two nets that
# would touch, or two pieces closer than the spacing rule, are reported before the layout is written.
set wires {}
proc wire {layer net x1 y1 x2 y2} {
    global wires
    lappend wires [list $layer $net [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]]
    r $layer $x1 $y1 $x2 $y2
}
proc check_wires {} {
    global wires
    set n [llength $wires]
    set bad 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $wires $i] la na ax1 ay1 ax2 ay2
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $wires $j] lb nb bx1 by1 bx2 by2
            if {$la ne $lb} continue
            set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
            if {$dx >= 0.21 || $dy >= 0.21} continue
            if {$na eq $nb && $dx == 0 && $dy == 0} continue
            puts "CLASH $la $na ($ax1 $ay1 $ax2 $ay2) $nb ($bx1 $by1 $bx2 $by2)"
            incr bad
        }
    }
    return $bad
}

# A terminal's place in the cell
proc at {inst label} {
    units internal
    goto $inst/$label
    set b [box values]
    units microns
    return [list [expr {0.005*[lindex $b 0]}] [expr {0.005*[lindex $b 1]}]]
}

# TRANSISTORS
# mos NAME TYPE W L NF X Y places the generator's device with strip 0 at X and the bottom of its
# diffusion at Y. W is the whole width, as in the schematic. Strip i carries the drain when i is
# even and the source when it is odd.
set dev {}
proc mos {name type W L nf x y} {
    global dev
    set w [expr {$W/double($nf)}]
    set first [expr {$nf == 1 ? "D" : "D0"}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $L nf $nf guard 0 conn_gates 1 topc 1 botc 0 \
        viagate 0 viasrc 100 viadrn 100
    lassign [at $name $first] sx sy
    select cell $name
    move [g [expr {$x - $sx}]]um [g [expr {$y - $sy + $w/2.0}]]um
    select clear
    set x0 [lindex [at $name $first] 0]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [g [expr {$x0 + $i*($L + 0.38)}]] }
    dict set dev $name [dict create xs $xs ybot $y ytop [g [expr {$y+$w}]] ygate [g [expr {$y+$w+0.22}]]]
}

# single NAME TYPE W L END X Y places a one-finger device with no vias, its gate centred on X, the
# bottom of its diffusion at Y and its gate contact at END (top or bottom). The drain strip is the
# left one.
proc single {name type W L end x y} {
    global dev
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $W l $L nf 1 guard 0 conn_gates 0 \
        topc [expr {$end eq "top"}] botc [expr {$end eq "bottom"}] viagate 0 viasrc 0 viadrn 0
    lassign [at $name D] dx dy
    lassign [at $name S] sx sy
    select cell $name
    move [g [expr {$x - ($dx + $sx)/2.0}]]um [g [expr {$y - $dy + $W/2.0}]]um
    select clear
    set xs [list [lindex [at $name D] 0] [lindex [at $name S] 0]]
    dict set dev $name [dict create xs $xs ybot $y ytop [g [expr {$y+$W}]] ygate [lindex [at $name G] 1]]
}

# A row of devices, left to right and centred on X, with the bottoms of their diffusions at Y.
proc row {y x items} {
    global GAP
    set width [expr {-$GAP}]
    foreach item $items {
        if {[lindex $item 0] eq "gap"} { set width [expr {$width + [lindex $item 1]}]; continue }
        lassign $item name type W L nf
        set width [expr {$width + $GAP + $nf*($L+0.38)}]
    }
    set x [expr {$x - $width/2.0}]
    foreach item $items {
        if {[lindex $item 0] eq "gap"} { set x [expr {$x + [lindex $item 1]}]; continue }
        lassign $item name type W L nf
        mos $name $type $W $L $nf $x $y
        set x [expr {$x + $nf*($L+0.38) + $GAP}]
    }
}

# CHANNELS
# Sources and drains drop on metal2 to metal3 tracks in the channel below their row, and gates
# rise on metal2 from one end of their metal1 bar to the channel above.
# channel NAME Y NETS: one metal3 track a net, upwards from Y. A "-" leaves a track empty between
# the gates that rise from below and the strips that drop from above. Two nets of a pair that lie
# on either side of the axis share a track ("outp/outn").
set chan {}
set drops {}
proc channel {name y nets} {
    global chan PITCH
    set k 0
    foreach net $nets {
        foreach one [split $net /] {
            if {$one ne "-"} { dict set chan $name $one [g [expr {$y + $k*$PITCH}]] }
        }
        incr k
    }
    return [g [expr {$y + ($k-1)*$PITCH}]]
}
proc ty {ch net} {
    global chan
    if {![dict exists $chan $ch $net]} { error "channel $ch has no track for $net" }
    return [dict get $chan $ch $net]
}
proc drop {ch net x} { global drops; dict lappend drops [list $ch $net] $x }

# sd DEVICE CHANNEL DRAIN SOURCE: every strip down to its net's track
proc sd {d ch dnet snet} {
    global dev W
    set yb [dict get $dev $d ybot]
    set narrow [expr {[dict get $dev $d ytop] - $yb < 0.6}]
    set i 0
    foreach x [dict get $dev $d xs] {
        set net [expr {$i % 2 ? $snet : $dnet}]
        # a narrow device's strips are too small for metal1's area rule
        if {$narrow} { r metal1 [expr {$x-0.15}] [expr {$yb-0.25}] [expr {$x+0.15}] [expr {$yb+0.1}] }
        set yt [ty $ch $net]
        wire metal2 $net [expr {$x-$W/2}] [expr {$yt-0.16}] [expr {$x+$W/2}] [expr {$yb+0.3}]
        via 2 $x $yt
        drop $ch $net $x
        incr i
    }
}

# gate DEVICE CHANNEL NET ?SIDE?: the gate bar out to one end and up to the net's track
proc gate {d ch net {side right}} {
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
    wire metal2 $net [expr {$xe-$W/2}] [expr {$yg-0.155}] [expr {$xe+$W/2}] [expr {$yt+0.16}]
    via 2 $xe $yt
    drop $ch $net $xe
}

# A dummy: drain, source and gate on one net
proc dummy {d below above net {side right}} {
    sd $d $below $net $net
    gate $d $above $net $side
}

# A metal1 terminal of a resistor or a tap, up or down on metal2 to a track
proc stub {ch net x y} {
    global W
    r metal1 [expr {$x-0.155}] [expr {$y-0.155}] [expr {$x+0.155}] [expr {$y+0.155}]
    via 1 $x $y
    set yt [ty $ch $net]
    if {$yt > $y} {
        wire metal2 $net [expr {$x-$W/2}] [expr {$y-0.155}] [expr {$x+$W/2}] [expr {$yt+0.16}]
    } else {
        wire metal2 $net [expr {$x-$W/2}] [expr {$yt-0.16}] [expr {$x+$W/2}] [expr {$y+0.155}]
    }
    via 2 $x $yt
    drop $ch $net $x
}

# TRUNKS
# trunk NET X CHANNELS ?WIDTH?: a metal4 column with a via on the net's track in each channel
set trunks {}
proc trunk {net x chs {width 0.22}} {
    global trunks
    lappend trunks [list $net $x $chs $width]
    foreach ch $chs { drop $ch $net $x }
}
proc draw_trunks {} {
    global trunks
    foreach spec $trunks {
        lassign $spec net x chs width
        set ys {}
        foreach ch $chs { set y [ty $ch $net]; lappend ys $y; via 3 $x $y }
        set ys [lsort -real $ys]
        wire metal4 $net [expr {$x-$width/2}] [expr {[lindex $ys 0]-0.4}] [expr {$x+$width/2}] [expr {[lindex $ys end]+0.4}]
    }
}

# Every track from its leftmost to its rightmost drop. The two tracks of a differential pair in one
# channel cover mirrored spans, and every other track a span centred on the axis, so that both nets
# of a pair see the same wells, trunks and neighbours.
# A pair's two nets, listed positive then negative, keep mirrored tracks.
set pairs {}
proc extent {ch net} {
    global drops
    set xs [lsort -real [dict get $drops [list $ch $net]]]
    return [list [lindex $xs 0] [lindex $xs end]]
}
proc draw_tracks {} {
    global drops W pairs
    set spans {}
    dict for {key xs} $drops {
        lassign [extent {*}$key] x1 x2
        set half [expr {max(abs($x1), abs($x2))}]
        if {[lindex $key 1] in $pairs} { dict set spans $key [list $x1 $x2] } else { dict set spans $key [list [expr {-$half}] $half] }
    }
    foreach {p n} $pairs {
        dict for {key span} $spans {
            lassign $key ch net
            if {$net ne $p || ![dict exists $spans [list $ch $n]]} continue
            lassign $span p1 p2
            lassign [dict get $spans [list $ch $n]] n1 n2
            set lo [expr {min($p1, -$n2)}]
            set hi [expr {max($p2, -$n1)}]
            dict set spans [list $ch $p] [list $lo $hi]
            dict set spans [list $ch $n] [list [expr {-$hi}] [expr {-$lo}]]
        }
    }
    dict for {key span} $spans {
        lassign $key ch net
        lassign $span x1 x2
        set y [ty $ch $net]
        if {$x2 - $x1 < 0.4} { set x2 [expr {$x1 + 0.4}] }
        wire metal3 $net [expr {$x1-0.16}] [expr {$y-$W/2}] [expr {$x2+0.16}] [expr {$y+$W/2}]
    }
}

# TAPS
# A tap strip of diffusion, contacts and metal1, 0.36 um high, from X1 to X2 at Y
proc tap {kind x1 y x2} {
    r ${kind}diff $x1 $y $x2 [expr {$y+0.36}]
    r ${kind}diffcont [expr {$x1+0.12}] [expr {$y+0.03}] [expr {$x2-0.12}] [expr {$y+0.33}]
    r metal1 [expr {$x1+0.03}] [expr {$y+0.03}] [expr {$x2-0.03}] [expr {$y+0.33}]
}
proc vtap {kind x y1 y2} {
    r ${kind}diff $x $y1 [expr {$x+0.36}] $y2
    r ${kind}diffcont [expr {$x+0.03}] [expr {$y1+0.12}] [expr {$x+0.33}] [expr {$y2-0.12}]
    r metal1 [expr {$x+0.03}] [expr {$y1+0.03}] [expr {$x+0.33}] [expr {$y2-0.03}]
}
proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2
    tap $kind $x1 [expr {$y2-0.36}] $x2
    vtap $kind $x1 $y1 $y2
    vtap $kind [expr {$x2-0.36}] $y1 $y2
}

# PORT LABELS
proc pin {name layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}


# Gates leave on the outer end of the bar, so that the two halves mirror each other.
proc side {d} {
    global dev
    set xs [dict get $dev $d xs]
    return [expr {[lindex $xs 0] + [lindex $xs end] < 0 ? "left" : "right"}]
}
proc gates {ch net args} { foreach d $args { gate $d $ch $net [side $d] } }
proc top_of {args} {
    global dev
    set y -1e9
    foreach d $args { set y [expr {max($y, [dict get $dev $d ygate] + 0.155)}] }
    return $y
}
proc span {args} {
    global dev
    set x1 1e9
    set x2 -1e9
    foreach d $args {
        set xs [dict get $dev $d xs]
        set x1 [expr {min($x1, [lindex $xs 0])}]
        set x2 [expr {max($x2, [lindex $xs end])}]
    }
    return [list $x1 $x2]
}

# RESISTORS
# An rppd from the generator, W wide, its outline centred on X with its top at YTOP after TURN.
proc res {name nx l x ytop turn {w 0.5}} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l nx $nx snake [expr {$nx > 1}] guard 0 bar 0 vias 0
    select cell $name
    foreach t $turn { $t }
    units internal
    set b [box values]
    units microns
    set cx [expr {0.005*([lindex $b 0] + [lindex $b 2])/2.0}]
    set ty [expr {0.005*[lindex $b 3]}]
    move [g [expr {$x - $cx}]]um [g [expr {$ytop - $ty}]]um
    select clear

    # The generator leaves 0.13 um of the last segment's poly out between its body and its end
    # contact. The poly is drawn into the resistor's own cell, as at the first end, up to 0.28 um
    # from the contact's centre, so that the salicide block stops at the body there too.
    if {$nx > 1} {
        lassign [at $name R2] xc yc
        select cell $name
        edit
        r poly [expr {$xc - $w/2.0}] [expr {$yc - 0.28}] [expr {$xc + $w/2.0}] $yc
        select top cell
        edit
        select clear
    }
}
