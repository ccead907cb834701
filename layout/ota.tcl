# SETTINGS
set top ota
source layout/devices.tcl

set pairs {outp outn left right snk_p snk_n rect_a rect_b drive_a drive_b turn_a turn_b inp inn src_p src_n deg_a1 deg_b1 deg_a2 deg_b2}

# CELL
cellname create $top
load $top
set nmos sg13_lv_nmos
set pmos sg13_lv_pmos

# CMFB ROW
# Each sense pair sits on its own side of the axis, tails outside, the bias diode in the middle.
set y 0
set c1 [channel c1 $y {cm_comp pg ibias deg_a2 deg_a1 cm_error deg_b1 deg_b2 - vss cm_ref bias_n}]
set n1 [g [expr {$c1 + 1.66}]]
row $n1 0 [list \
    [list tail_a2 $nmos 8 8 2] [list tail_a1 $nmos 8 8 2] [list ref_a $nmos 16 1 4] [list sense_a $nmos 16 1 4] \
    [list bias_diode $nmos 8 8 2] \
    [list sense_b $nmos 16 1 4] [list ref_b $nmos 16 1 4] [list tail_b1 $nmos 8 8 2] [list tail_b2 $nmos 8 8 2]]
set row_n1 {tail_a2 tail_a1 ref_a sense_a bias_diode sense_b ref_b tail_b1 tail_b2}
sd tail_a2 c1 deg_a2 vss
sd tail_a1 c1 deg_a1 vss
sd ref_a c1 cm_error deg_a2
sd sense_a c1 cm_ref deg_a1
sd bias_diode c1 bias_n vss
sd sense_b c1 cm_ref deg_b1
sd ref_b c1 cm_error deg_b2
sd tail_b1 c1 deg_b1 vss
sd tail_b2 c1 deg_b2 vss

# MIRROR ROWS
# Loads and sinks in units of three fingers, common-centroid over two rows with dummies at the
# ends: A C B E in the lower row and E B C A in the upper. The rectifier copies sit in a third
# row at the axis, near the rectifiers.
set y [top_of {*}$row_n1]
set c2 [channel c2 [expr {$y + 0.6}] {outp/outn vocm bias_n - snk_p/snk_n left/right vss}]
gates c2 bias_n tail_a2 tail_a1 bias_diode tail_b1 tail_b2
gates c2 vocm ref_a ref_b
gate sense_a c2 outp left
gate sense_b c2 outn right
set n2a [g [expr {$c2 + 1.66}]]
set unit_l [list $nmos 5.4 4.8 3]
row $n2a 0 [list [list dummy_n2a_l $nmos 1.8 4.8 1] \
    [list load_p_1 {*}$unit_l] [list sink_p_1 {*}$unit_l] [list load_n_1 {*}$unit_l] [list sink_n_1 {*}$unit_l] \
    [list dummy_n2a_r $nmos 1.8 4.8 1]]
set row_n2a {dummy_n2a_l load_p_1 sink_p_1 load_n_1 sink_n_1 dummy_n2a_r}
sd load_p_1 c2 left vss
sd sink_p_1 c2 snk_p vss
sd load_n_1 c2 right vss
sd sink_n_1 c2 snk_n vss
set y [top_of {*}$row_n2a]
set c3 [channel c3 [expr {$y + 0.6}] {snk_p left vss right snk_n}]
dummy dummy_n2a_l c2 c3 vss left
dummy dummy_n2a_r c2 c3 vss right
gates c3 left load_p_1 sink_p_1
gates c3 right load_n_1 sink_n_1
set n2b [g [expr {$c3 + 1.66}]]
row $n2b 0 [list \
    [list dummy_n2b_l $nmos 1.8 4.8 1] \
    [list sink_n_2 {*}$unit_l] [list load_n_2 {*}$unit_l] [list sink_p_2 {*}$unit_l] [list load_p_2 {*}$unit_l] \
    [list dummy_n2b_r $nmos 1.8 4.8 1]]
set row_n2b {dummy_n2b_l sink_n_2 load_n_2 sink_p_2 load_p_2 dummy_n2b_r}
sd sink_n_2 c3 snk_n vss
sd load_n_2 c3 right vss
sd sink_p_2 c3 snk_p vss
sd load_p_2 c3 left vss

set y [top_of {*}$row_n2b]
set c4a [channel c4a [expr {$y + 0.6}] {left vss right - rect_a rect_b}]
dummy dummy_n2b_l c3 c4a vss left
dummy dummy_n2b_r c3 c4a vss right
gates c4a right sink_n_2 load_n_2
gates c4a left sink_p_2 load_p_2
set n2c [g [expr {$c4a + 1.66}]]
set dummy_c [list $nmos 3.6 4.8 1]
row $n2c 0 [list [list dummy_n2c_l {*}$dummy_c] [list rect_n_a $nmos 7.2 4.8 2] [list rect_n_b $nmos 7.2 4.8 2] \
    [list dummy_n2c_r {*}$dummy_c]]
set row_n2c {dummy_n2c_l rect_n_a rect_n_b dummy_n2c_r}
sd rect_n_a c4a rect_a vss
sd rect_n_b c4a rect_b vss
sd dummy_n2c_l c4a vss vss
sd dummy_n2c_r c4a vss vss

# FAST NMOS ROW
# Cascodes outside, then each side's bleeds and boost sink, with the rectifier and its turn-around
# at the axis beside the cascode diode. The sleep inverter closes the row on the right, and a gap
# of its width on the left keeps the rest symmetric.
set y [top_of {*}$row_n2c]
set ring_n2_top [g [expr {$y + 0.5}]]
set c4 [channel c4 [expr {$y + 1.5}] {left vss right - sleep drive_a/drive_b rect_a/rect_b turn_a/turn_b snk_p/snk_n outp/outn casc_n bias_n}]
gate dummy_n2c_l c4 vss left
gate dummy_n2c_r c4 vss right
gate rect_n_a c4 right left
gate rect_n_b c4 left right
set n3 [g [expr {$c4 + 1.66}]]
row $n3 0 [list \
    {gap 1.91} \
    [list casc_n_p $nmos 16 1 4] [list drive_bleed_a $nmos 4 8 1] [list boost_n_a $nmos 22.8 0.18 5] \
    [list drive_diode_a $nmos 1.2 0.18 1] [list turn_a $nmos 6.4 0.3 2] [list rect_bleed_a $nmos 2 8 1] \
    [list rect_a $nmos 0.8 0.3 1] [list casc_diode $nmos 2 4 1] [list rect_b $nmos 0.8 0.3 1] \
    [list rect_bleed_b $nmos 2 8 1] [list turn_b $nmos 6.4 0.3 2] [list drive_diode_b $nmos 1.2 0.18 1] \
    [list boost_n_b $nmos 22.8 0.18 5] [list drive_bleed_b $nmos 4 8 1] [list casc_n_n $nmos 16 1 4] \
    [list inv_n $nmos 0.3 0.13 1]]
set row_n3 {casc_n_p drive_bleed_a boost_n_a drive_diode_a turn_a rect_bleed_a rect_a casc_diode rect_b rect_bleed_b turn_b drive_diode_b boost_n_b drive_bleed_b casc_n_n inv_n}
sd drive_bleed_a c4 drive_a vss
sd rect_bleed_a c4 rect_a vss
sd boost_n_a c4 outp vss
sd drive_diode_a c4 drive_a vss
sd turn_a c4 turn_a vss
sd rect_a c4 rect_a vss
sd casc_n_p c4 outp snk_p
sd casc_diode c4 casc_n bias_n
sd casc_n_n c4 outn snk_n
sd rect_b c4 rect_b vss
sd turn_b c4 turn_b vss
sd drive_diode_b c4 drive_b vss
sd boost_n_b c4 outn vss
sd rect_bleed_b c4 rect_b vss
sd drive_bleed_b c4 drive_b vss
sd inv_n c4 sleep vss

# INPUT PAIR
# Units of fifteen fingers in a common centroid, A B B A in the lower row and B A A B in the
# upper, with the rectifier slices in a row between them. The block has its own well on the
# tail, an n-tap ring inside it and a p-tap ring around it.
set y [top_of {*}$row_n3]
set c5 [channel c5 [expr {$y + 0.6}] {drive_a rect_a bias_n en casc_n rect_b drive_b - left vss tail right}]
gates c5 bias_n drive_bleed_a rect_bleed_a rect_bleed_b drive_bleed_b
gates c5 drive_a boost_n_a drive_diode_a
gates c5 drive_b boost_n_b drive_diode_b
gates c5 rect_a turn_a rect_a
gates c5 rect_b turn_b rect_b
gates c5 casc_n casc_n_p casc_diode casc_n_n
gates c5 en inv_n
set ring_i_bottom [g [expr {$c5 + 0.6}]]
set well_i_bottom [g [expr {$ring_i_bottom + 1.0}]]
set ntap_i_bottom [g [expr {$well_i_bottom + 0.5}]]
set i1 [g [expr {$ntap_i_bottom + 1.1}]]
set unit_in [list $pmos 60 0.8 15]
set dummy_in [list $pmos 4 0.8 1]
row $i1 0 [list [list dummy_i1_l {*}$dummy_in] \
    [list in_p_1 {*}$unit_in] [list in_n_1 {*}$unit_in] [list in_n_2 {*}$unit_in] [list in_p_2 {*}$unit_in] \
    [list dummy_i1_r {*}$dummy_in]]
set row_i1 {dummy_i1_l in_p_1 in_n_1 in_n_2 in_p_2 dummy_i1_r}
sd dummy_i1_l c5 tail tail
sd in_p_1 c5 left tail
sd in_n_1 c5 right tail
sd in_n_2 c5 right tail
sd in_p_2 c5 left tail
sd dummy_i1_r c5 tail tail
set y [top_of {*}$row_i1]
set c6 [channel c6 [expr {$y + 0.6}] {- inp tail inn - - rect_a rect_b}]
gates c6 inp in_p_1 in_p_2
gates c6 inn in_n_1 in_n_2
gates c6 tail dummy_i1_l dummy_i1_r
set i3 [g [expr {$c6 + 1.2}]]
# The dummies stand 1 um further out, so that their gates clear the dummies of the row above.
row $i3 0 [list [list dummy_i3_l {*}$dummy_in] {gap 1.0} [list slice_p $pmos 28 0.8 7] [list slice_n $pmos 28 0.8 7] \
    {gap 1.0} [list dummy_i3_r {*}$dummy_in]]
set row_i3 {dummy_i3_l slice_p slice_n dummy_i3_r}
sd dummy_i3_l c6 tail tail
sd slice_p c6 rect_a tail
sd slice_n c6 rect_b tail
sd dummy_i3_r c6 tail tail
set y [top_of {*}$row_i3]
set c7 [channel c7 [expr {$y + 0.6}] {- inp tail inn - - left right}]
gates c7 inp slice_p
gates c7 inn slice_n
gates c7 tail dummy_i3_l dummy_i3_r
set i2 [g [expr {$c7 + 1.2}]]
row $i2 0 [list [list dummy_i2_l {*}$dummy_in] \
    [list in_n_3 {*}$unit_in] [list in_p_3 {*}$unit_in] [list in_p_4 {*}$unit_in] [list in_n_4 {*}$unit_in] \
    [list dummy_i2_r {*}$dummy_in]]
set row_i2 {dummy_i2_l in_n_3 in_p_3 in_p_4 in_n_4 dummy_i2_r}
sd dummy_i2_l c7 tail tail
sd in_n_3 c7 right tail
sd in_p_3 c7 left tail
sd in_p_4 c7 left tail
sd in_n_4 c7 right tail
sd dummy_i2_r c7 tail tail
set y [top_of {*}$row_i2]
set ntap_i_top [g [expr {$y + 0.6}]]
set well_i_top [g [expr {$ntap_i_top + 0.86}]]
set ring_i_top [g [expr {$well_i_top + 1.0}]]

# OUTPUT CASCODES AND BOOST SOURCES
set c8 [channel c8 [expr {$ring_i_top + 1.0}] {- inp tail inn - - vdd_on drive_a turn_a src_p outp sleep outn src_n turn_b drive_b vdd}]
gates c8 inp in_p_3 in_p_4
gates c8 inn in_n_3 in_n_4
gates c8 tail dummy_i2_l dummy_i2_r
set p1 [g [expr {$c8 + 1.66}]]
row $p1 0 [list \
    {gap 1.91} \
    [list casc_p_p $pmos 192 1 40] [list boost_p_a $pmos 64.6 0.3 13] [list bleed_a $pmos 1.2 2 1] \
    [list turn_diode_a $pmos 3.4 0.3 1] [list drive_a $pmos 3.4 0.3 1] \
    [list drive_b $pmos 3.4 0.3 1] [list turn_diode_b $pmos 3.4 0.3 1] [list bleed_b $pmos 1.2 2 1] \
    [list boost_p_b $pmos 64.6 0.3 13] [list casc_p_n $pmos 192 1 40] \
    [list inv_p $pmos 0.5 0.13 1]]
set row_p1 {casc_p_p boost_p_a bleed_a turn_diode_a drive_a drive_b turn_diode_b bleed_b boost_p_b casc_p_n inv_p}
sd drive_a c8 drive_a vdd_on
sd turn_diode_a c8 turn_a vdd_on
sd bleed_a c8 turn_a vdd_on
sd boost_p_a c8 outn vdd_on
sd casc_p_p c8 outp src_p
sd casc_p_n c8 outn src_n
sd boost_p_b c8 outp vdd_on
sd bleed_b c8 turn_b vdd_on
sd turn_diode_b c8 turn_b vdd_on
sd drive_b c8 drive_b vdd_on
sd inv_p c8 sleep vdd

# PMOS SOURCES
# The two output sources in units of three fingers, interleaved, with the CMFB sources beside
# them and dummies at the ends.
set y [top_of {*}$row_p1]
set c9 [channel c9 [expr {$y + 0.6}] {turn_a pg en ibias turn_b - src_p vdd vdd_on src_n}]
gates c9 turn_a drive_a turn_diode_a boost_p_a
gates c9 turn_b drive_b turn_diode_b boost_p_b
gates c9 pg bleed_a bleed_b
gates c9 ibias casc_p_p casc_p_n
gates c9 en inv_p
set p2 [g [expr {$c9 + 1.66}]]
set unit_s [list $pmos 14.4 6 3]
set dummy_s [list $pmos 4.8 6 1]
row $p2 0 [list [list dummy_p2_l {*}$dummy_s] [list cmfb_p $pmos 4 4 1] \
    [list source_p_1 {*}$unit_s] [list source_n_1 {*}$unit_s] [list source_p_2 {*}$unit_s] \
    [list source_n_2 {*}$unit_s] [list source_p_3 {*}$unit_s] [list source_n_3 {*}$unit_s] \
    [list cmfb_n $pmos 4 4 1] [list dummy_p2_r {*}$dummy_s]]
set row_p2 {dummy_p2_l cmfb_p source_p_1 source_n_1 source_p_2 source_n_2 source_p_3 source_n_3 cmfb_n dummy_p2_r}
sd dummy_p2_l c9 vdd vdd
sd cmfb_p c9 src_p vdd_on
foreach k {1 2 3} {
    sd source_p_$k c9 src_p vdd_on
    sd source_n_$k c9 src_n vdd_on
}
sd cmfb_n c9 src_n vdd_on
sd dummy_p2_r c9 vdd vdd

# REFERENCE AND TAIL
set y [top_of {*}$row_p2]
set c10 [channel c10 [expr {$y + 0.6}] {cm_error vdd pg - vdd_on tail}]
gates c10 cm_error cmfb_p cmfb_n
gates c10 pg source_p_1 source_n_1 source_p_2 source_n_2 source_p_3 source_n_3
gates c10 vdd dummy_p2_l dummy_p2_r
set p3 [g [expr {$c10 + 1.66}]]
row $p3 0 [list [list ref_1 $pmos 14.4 6 3] [list tail_1 $pmos 57.6 6 12] [list ref_2 $pmos 14.4 6 3]]
set row_p3 {ref_1 tail_1 ref_2}
sd ref_1 c10 pg vdd_on
sd tail_1 c10 tail vdd_on
sd ref_2 c10 pg vdd_on

# HEADER, CMFB MIRROR AND BIAS SOURCE
set y [top_of {*}$row_p3]
set c11 [channel c11 [expr {$y + 0.6}] {pg - vdd_on vdd cm_ref casc_n tail cm_error}]
gates c11 pg ref_1 tail_1 ref_2
set p4 [g [expr {$c11 + 1.66}]]
row $p4 0 [list [list header $pmos 60 0.4 12] [list cm_ref $pmos 8 4 2] [list tail_2 $pmos 52.8 6 11] \
    [list cm_copy $pmos 8 4 2] [list bias_src $pmos 4.8 6 1]]
set row_p4 {header cm_ref tail_2 cm_copy bias_src}
sd header c11 vdd_on vdd
sd cm_ref c11 cm_ref vdd_on
sd tail_2 c11 tail vdd_on
sd cm_copy c11 cm_error vdd_on
sd bias_src c11 casc_n vdd_on
set y [top_of {*}$row_p4]
set c12 [channel c12 [expr {$y + 0.6}] {sleep cm_ref pg}]
gates c12 sleep header
gates c12 cm_ref cm_ref cm_copy
gates c12 pg tail_2 bias_src

# TAPS AND WELLS
set all_rows {row_n1 row_n2a row_n2b row_n2c row_n3 row_i1 row_i3 row_i2 row_p1 row_p2 row_p3 row_p4}
set edge 0
foreach rw $all_rows {
    lassign [span {*}[set $rw]] x1 x2
    set edge [expr {max($edge, -$x1, $x2)}]
}
set edge [g [expr {$edge + 2.5}]]

# One tap strip under each row outside the input block, tied at both ends to the channel below
proc row_tap {kind rw ch net} {
    global dev
    lassign [span {*}$rw] x1 x2
    set y [g [expr {[dict get $dev [lindex $rw 0] ybot] - 1.06}]]
    tap $kind [expr {$x1 - 1.6}] $y [expr {$x2 + 1.6}]
    stub $ch $net [expr {$x1 - 1.1}] [expr {$y + 0.18}]
    stub $ch $net [expr {$x2 + 1.1}] [expr {$y + 0.18}]
}
row_tap psub $row_n1 c1 vss
row_tap psub $row_n2a c2 vss
row_tap psub $row_n2b c3 vss
row_tap psub $row_n2c c4a vss
row_tap psub $row_n3 c4 vss
row_tap nsub $row_p1 c8 vdd
row_tap nsub $row_p2 c9 vdd
row_tap nsub $row_p3 c10 vdd
row_tap nsub $row_p4 c11 vdd

# Guard ring of the mirrors
lassign [span {*}$row_n2a {*}$row_n2b {*}$row_n2c] x1 x2
ring psub [expr {$x1 - 2.6}] [g [expr {$n2a - 1.06}]] [expr {$x2 + 2.6}] [expr {$ring_n2_top + 0.36}]

# Input block: p-tap ring, the tail's well and its n-tap ring
lassign [span {*}$row_i1 {*}$row_i3 {*}$row_i2] x1 x2
ring psub [expr {$x1 - 4.0}] $ring_i_bottom [expr {$x2 + 4.0}] [expr {$ring_i_top + 0.36}]
r nwell [expr {$x1 - 2.9}] $well_i_bottom [expr {$x2 + 2.9}] $well_i_top
ring nsub [expr {$x1 - 2.4}] $ntap_i_bottom [expr {$x2 + 2.4}] [expr {$ntap_i_top + 0.36}]
foreach x [list [expr {$x1 - 3.2}] [expr {$x2 + 3.2}]] { stub c5 vss $x [expr {$ring_i_bottom + 0.18}] }
foreach x [list [expr {$x1 - 1.5}] [expr {$x2 + 1.5}]] { stub c5 tail $x [expr {$ntap_i_bottom + 0.18}] }

# One well over every PMOS row on vdd
lassign [span {*}$row_p1 {*}$row_p2 {*}$row_p3 {*}$row_p4] x1 x2
r nwell [expr {$x1 - 3.0}] [expr {$p1 - 1.6}] [expr {$x2 + 3.0}] [expr {[top_of {*}$row_p4] + 0.6}]

# RESISTORS
# Snakes of 20 um segments, turned so that both ends face the CMFB row. The two degeneration
# resistors mirror each other about the axis.
set res_top -1.2
res deg_a 38 20 -20.5 $res_top upsidedown
res deg_b 38 20 20.5 $res_top {upsidedown sideways}
res zero 24 20 55 $res_top upsidedown
res shift 1 30 -55 $res_top {clockwise}
foreach {inst end ch net} {deg_a R1 c1 deg_a1 deg_a R2 c1 deg_a2 deg_b R1 c1 deg_b1 deg_b R2 c1 deg_b2
                          zero R1 c1 cm_error zero R2 c1 cm_comp shift R1 c1 pg shift R2 c1 ibias} {
    lassign [at $inst $end] x y
    stub $ch $net $x $y
}

# COMPENSATION CAPACITOR
# Four 1 pF units under the CMFB resistors, centred on the axis
set cap_top [g [expr {$res_top - 24.0}]]
box 0 0 0 0
magic::gencell sg13g2::cap_cmim comp w 25.8 l 25.8 nx 4 ny 1
select cell comp
units internal
set b [box values]
units microns
move [g [expr {-0.0025*([lindex $b 0] + [lindex $b 2])}]]um [g [expr {$cap_top - 0.005*[lindex $b 3]}]]um
select clear
set units_x {}
foreach k {0 1 2 3} {
    lassign [at comp C1_$k] x yc
    lappend units_x $x
}
set units_x [lsort -real $units_x]

# BUSES
# Metal4 trunks of the ports and supplies in two buses beside the rows, the positive side's nets on
# the left and the negative side's on the right at mirrored places. Each trunk meets every track
# of its net.
proc channels_of {net} {
    global drops
    set chs {}
    dict for {key xs} $drops {
        lassign $key ch n
        if {$n eq $net && $ch ni $chs} { lappend chs $ch }
    }
    return $chs
}
set left_bus {outp inp bias_n casc_n sleep pg ibias vocm cm_error}
set right_bus {outn inn tail en cm_ref cm_comp}
set k 0
foreach net $left_bus { trunk $net [g [expr {-$edge - $k*0.8}]] [channels_of $net]; incr k }
set k 0
foreach net $right_bus { trunk $net [g [expr {$edge + $k*0.8}]] [channels_of $net]; incr k }

# The internal nets of a pair have their trunks among their devices, at mirrored places, so that
# the rectifier, turn-around and drive nodes of the class-AB chain stay small.
foreach {positive negative x} {rect_a rect_b 5.6 turn_a turn_b 9.6 drive_a drive_b 13.6 left right 30.4
                               snk_p snk_n 36.0 src_p src_n 48.0} {
    trunk $positive [expr {-$x}] [channels_of $positive]
    trunk $negative $x [channels_of $negative]
}
set x_on [g [expr {$edge + [llength $left_bus]*0.8 + 0.4}]]
set x_supply [g [expr {$x_on + 2.0}]]
set on_chs [channels_of vdd_on]
set vss_chs [channels_of vss]
set vdd_chs [channels_of vdd]
foreach s {-1 1} {
    trunk vdd_on [expr {$s*$x_on}] $on_chs
    trunk vss [expr {$s*$x_supply}] $vss_chs 2.0
    trunk vdd [expr {$s*$x_supply}] $vdd_chs 2.0
}

# Top plates: tabs rise to a top-metal1 bar 1.7 um clear of the plates, which runs to the
# cm_comp trunk and drops there through top-via1 and via4.
set plate_top [g [expr {$yc + 12.7}]]
set bar_y [g [expr {$plate_top + 1.7}]]
foreach x $units_x { r metal6 [expr {$x - 0.82}] [expr {$plate_top - 0.5}] [expr {$x + 0.82}] $bar_y }
foreach spec $trunks { if {[lindex $spec 0] eq "cm_comp"} { set x_comp [lindex $spec 1] } }
r metal6 [expr {[lindex $units_x 0] - 0.82}] $bar_y [expr {$x_comp + 0.82}] [expr {$bar_y + 1.64}]
set y_via [expr {$bar_y + 0.82}]
r metal5 [expr {$x_comp - 0.82}] $bar_y [expr {$x_comp + 0.82}] [expr {$bar_y + 1.64}]
r via5 [expr {$x_comp - 0.5}] [expr {$y_via - 0.5}] [expr {$x_comp + 0.5}] [expr {$y_via + 0.5}]
via 4 $x_comp $y_via
wire metal4 cm_comp [expr {$x_comp - 0.11}] [expr {$y_via - 0.3}] [expr {$x_comp + 0.11}] [ty c1 cm_comp]

# Bottom plates: tabs drop to a metal5 bar 0.6 um clear of the plates, which meets both vdd_on
# trunks through via4.
set plate_bottom [g [expr {$yc - 13.5}]]
set low_bar [g [expr {$plate_bottom - 1.6}]]
foreach x $units_x { r metal5 [expr {$x - 0.5}] $low_bar [expr {$x + 0.5}] [expr {$plate_bottom + 0.5}] }
r metal5 [expr {-$x_on - 0.3}] $low_bar [expr {$x_on + 0.3}] [expr {$low_bar + 1.0}]
foreach x [list [expr {-$x_on}] $x_on] {
    via 4 $x [expr {$low_bar + 0.5}]
    wire metal4 vdd_on [expr {$x - 0.11}] [expr {$low_bar + 0.2}] [expr {$x + 0.11}] [ty c8 vdd_on]
}

# SUPPLY STRAPS
# vss along the bottom, vdd along the top, each 2 um of metal4 joined to the wide trunks
set vss_y [g [expr {$low_bar - 3.0}]]
wire metal4 vss [expr {-$x_supply - 1.0}] [expr {$vss_y - 2.0}] [expr {$x_supply + 1.0}] $vss_y
set vdd_y [g [expr {$c12 + 1.5}]]
wire metal4 vdd [expr {-$x_supply - 1.0}] $vdd_y [expr {$x_supply + 1.0}] [expr {$vdd_y + 2.0}]
foreach x [list [expr {-$x_supply}] $x_supply] {
    wire metal4 vss [expr {$x - 1.0}] [expr {$vss_y - 0.5}] [expr {$x + 1.0}] [ty c5 vss]
    wire metal4 vdd [expr {$x - 1.0}] [ty c8 vdd] [expr {$x + 1.0}] [expr {$vdd_y + 0.5}]
}

# WIRES
draw_tracks
draw_trunks
if {[check_wires] > 0} {
    puts stderr "layout/ota.tcl: nets would touch; nothing written"
    quit -noprompt
}

# PORTS
# Signal ports on the top ends of their trunks, supplies on their straps
foreach net {inp inn outp outn vocm ibias en} {
    foreach spec $trunks {
        lassign $spec name x chs
        if {$name ne $net} continue
        set y [expr {[tcl::mathfunc::max {*}[lmap ch $chs {ty $ch $net}]] + 0.4}]
        pin $net metal4 [expr {$x - 0.11}] [expr {$y - 0.6}] [expr {$x + 0.11}] $y
        break
    }
}
pin vss metal4 [expr {-$x_supply - 1.0}] [expr {$vss_y - 2.0}] [expr {$x_supply + 1.0}] $vss_y
pin vdd metal4 [expr {-$x_supply - 1.0}] $vdd_y [expr {$x_supply + 1.0}] [expr {$vdd_y + 2.0}]

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/ota.gds
quit -noprompt
