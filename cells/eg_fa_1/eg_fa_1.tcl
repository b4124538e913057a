# ------------------------------------------------------------------------
# eg_fa_1.tcl   mirror full adder, layout
# ------------------------------------------------------------------------

set frame [eg::row_frame -sites 23 -inputs 3]
set meet  [expr {$eg::rule::pfet_bottom - $eg::rule::gate_endcap}]
set top   $eg::rule::row_height
set width [dict get $frame width]
set pitch 0.68

# ------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------

# Gates of the left strip are CN and A, over the columns COUT, VGND and
# m. Gates of the right strip are B CIN B A A B CIN CN B CIN A SN, over
# the columns VGND m CN k VGND t1 t2 SN s VGND s VGND SUM, and a poly bar
# joins the two A gates around the second VGND column. At a pitch of
# 0.68 um an li1 strap fits over a gate with 0.17 um to the columns on
# both sides, so every inner gate reaches the met1 lanes on li1. The
# inverter heads sit 0.13 um off their gates, away from the output
# columns that cross the head row.
set left_origin  0.355
set right_origin [expr {$left_origin + 0.72 + $pitch + 0.27}]

set left_n [eg::fet -device nfet_01v8_lvt -w 0.52 -l 0.15 -fingers 2 -contacts both \
    -pitch $pitch -origin [list $left_origin $eg::rule::nfet_bottom] -gate_top $meet \
    -heads {{0 0.13 1.165} {1 0 1.165}}]
set left_p [eg::fet -device pfet_01v8 -w 0.65 -l 0.15 -fingers 2 -contacts both \
    -pitch $pitch -origin [list $left_origin $eg::rule::pfet_bottom] -gate_bottom $meet]

set heads {}
foreach k {0 1 2 3 5 6 7 8 9 10} {
    lappend heads [list $k 0 1.165]
}
lappend heads {11 -0.13 1.165}
set contacts {0 1 2 4 7 8 9 10 11 12}
set right_n [eg::fet -device nfet_01v8_lvt -w 0.52 -l 0.15 -fingers 12 -contacts $contacts \
    -pitch $pitch -origin [list $right_origin $eg::rule::nfet_bottom] -gate_top $meet \
    -heads $heads -bars {{3 4 1.165}}]
set right_p [eg::fet -device pfet_01v8 -w 0.65 -l 0.15 -fingers 12 -contacts $contacts \
    -pitch $pitch -origin [list $right_origin $eg::rule::pfet_bottom] -gate_bottom $meet]

# ------------------------------------------------------------------------
# Lanes and helpers
# ------------------------------------------------------------------------

# Each met1 lane is a wire (y0 y1) and a pad (y0 y1) around its mcon.
# L1 and L2 run over the pull-downs and U1 to U3 over the pull-ups. H
# runs in the head row, on two stretches that no lane outside it can
# take (B and CIN), and keeps clear of every pin's keep-out.
array set lane {
    L1  {0.38   0.52   0.38   0.61}
    L2  {0.77   0.91   0.68   0.91}
    H   {1.05   1.28   1.05   1.28}
    U1  {1.445  1.585  1.445  1.675}
    U2  {1.815  1.955  1.815  2.045}
    U3  {2.2    2.34   2.11   2.34}
}
set top_lane {2.295 2.465}
set half_li  [expr {$eg::rule::licon / 2.0}]

proc gate_x {fet finger} {
    lassign [lindex [dict get $fet gates] $finger] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

proc column_x {fet k} {
    lassign [eg::column_li $fet $k] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

proc head_box {fet finger} {
    foreach head [dict get $fet heads] {
        if {[dict get $head finger] == $finger} {
            return [dict get $head li]
        }
    }
    error "no head on finger $finger"
}

proc head_x {fet finger} {
    lassign [head_box $fet $finger] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

proc pad {name x} {
    lassign $::lane($name) w0 w1 p0 p1
    eg::via_stack -from li1 -to met1 -box [list [expr {$x - 0.145}] $p0 [expr {$x + 0.145}] $p1]
}

proc run {name xa xb} {
    lassign $::lane($name) w0 w1 p0 p1
    eg::wire met1 [list [expr {$xa - 0.145}] $w0 [expr {$xb + 0.145}] $w1]
}

# Two columns joined on each of the given lanes
proc bridge {names xa xb} {
    foreach name $names {
        pad $name $xa
        pad $name $xb
        run $name $xa $xb
    }
}

# li1 straps over a gate, from its head down or up to y
proc strap_down {x y} {
    eg::wire li1 [list [expr {$x - $::half_li}] $y [expr {$x + $::half_li}] 1.1]
}

proc strap_up {x y} {
    eg::wire li1 [list [expr {$x - $::half_li}] 1.2 [expr {$x + $::half_li}] $y]
}

# An end gate has no room for a strap beside its end column, so it
# reaches its lane on a met1 riser from an mcon centred at y on its head.
# The riser is as wide as the pad, to leave no notch above the lane.
proc riser {x y name} {
    lassign $::lane($name) w0 w1 p0 p1
    set y0 [expr {$y - 0.115}]
    set y1 [expr {$y + 0.115}]
    eg::via_stack -from li1 -to met1 -box [list [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1]
    eg::wire met1 [list [expr {$x - 0.145}] [expr {min($y0, $w0)}] \
        [expr {$x + 0.145}] [expr {max($y1, $w1)}]]
}

# ------------------------------------------------------------------------
# Rails and crossing columns
# ------------------------------------------------------------------------

foreach {fet k} [list $left_n 1 $right_n 0 $right_n 4 $right_n 9 $right_n 11] {
    lassign [eg::column_li $fet $k] x0 y0 x1 y1
    eg::wire li1 [list $x0 0 $x1 $y0]
}
foreach {fet k} [list $left_p 1 $right_p 0 $right_p 4 $right_p 9 $right_p 11] {
    lassign [eg::column_li $fet $k] x0 y0 x1 y1
    eg::wire li1 [list $x0 $y1 $x1 $top]
}

# COUT, CN, SN and SUM
foreach {fet_n fet_p k} [list $left_n $left_p 0 $right_n $right_p 2 \
        $right_n $right_p 7 $right_n $right_p 12] {
    lassign [eg::column_li $fet_n $k] x0 y0 x1 y1
    lassign [eg::column_li $fet_p $k] - - - py1
    eg::wire li1 [list $x0 $y0 $x1 $py1]
}

# ------------------------------------------------------------------------
# Internal nodes
# ------------------------------------------------------------------------

# m from the end of the left strip to the second column of the right one
bridge {L1 U2} [column_x $left_n 2] [column_x $right_n 1]

# s
bridge {L1 U1} [column_x $right_n 8] [column_x $right_n 10]

# ------------------------------------------------------------------------
# Gate nets
# ------------------------------------------------------------------------

set cn_inverter [head_x $left_n 0]
set a_left      [gate_x $left_n 1]
set b_first     [gate_x $right_n 0]
set cin_carry   [gate_x $right_n 1]
set b_carry     [gate_x $right_n 2]
set a_bar       [gate_x $right_n 3]
set b_chain     [gate_x $right_n 5]
set cin_chain   [gate_x $right_n 6]
set cn_sum      [gate_x $right_n 7]
set b_last      [gate_x $right_n 8]
set cin_last    [gate_x $right_n 9]
set a_last      [gate_x $right_n 10]
set sn_inverter [head_x $right_n 11]

# A
riser $a_left 1.165 L2
run L2 $a_left $a_bar
pad L2 $a_bar
strap_down $a_bar 0.41
pad U3 $a_bar
strap_up $a_bar 2.31
run U3 $a_bar $a_last
pad U3 $a_last
strap_up $a_last 2.31

# CN. One mcon on the CN column serves U2 and U3, because two would sit
# closer than mcon.2 allows. The riser's mcon sits high on the head to
# keep the COUT pin's track 0.85 clear.
set cn_column [column_x $right_n 2]
riser $cn_inverter 1.245 U3
run U3 $cn_inverter $cn_column
pad U2 $cn_column
eg::wire met1 [list [expr {$cn_column - 0.145}] 1.815 [expr {$cn_column + 0.145}] 2.34]
run U2 $cn_column $cn_sum
pad U2 $cn_sum
strap_up $cn_sum 2.015

# B: H over the CIN head, L1 under the middle and li1 over the pull-ups
pad H $b_first
pad H $b_carry
run H $b_first $b_carry
pad L1 $b_carry
strap_down $b_carry 0.41
run L1 $b_carry $b_chain
pad L1 $b_chain
strap_down $b_chain 0.41
lassign $top_lane t0 t1
strap_up $b_chain $t1
strap_up $b_last $t1
eg::wire li1 [list [expr {$b_chain - $half_li}] $t0 [expr {$b_last + $half_li}] $t1]

# CIN
pad U1 $cin_carry
strap_up $cin_carry 1.645
run U1 $cin_carry $cin_chain
pad U1 $cin_chain
strap_up $cin_chain 1.645
pad H $cin_chain
pad H $cin_last
run H $cin_chain $cin_last

# SN. The riser's mcon sits low on the head to keep the SUM pin's track
# 1.53 clear.
set sn_column [column_x $right_n 7]
pad L2 $sn_column
run L2 $sn_column $sn_inverter
riser $sn_inverter 1.155 L2

# ------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------

# The output pins widen toward the side edges to reach the li1 track
# grid, on the tracks that the inverter risers leave clear.
eg::pin A 1 input [head_box $left_n 1]
eg::pin B 2 input [head_box $right_n 5]
eg::pin CIN 3 input [head_box $right_n 9]
lassign [eg::column_li $left_n 0] x0 - x1 -
eg::pin COUT 8 output [list 0.215 0.425 $x1 0.935]
lassign [eg::column_li $right_n 12] x0 - x1 -
eg::pin SUM 9 output [list $x0 1.445 [expr {$width - 0.215}] 1.955]
