# ------------------------------------------------------------------------
# eg_ha_1.tcl   half adder, layout
# ------------------------------------------------------------------------

set frame [eg::row_frame -sites 11 -inputs 2]
set meet  [expr {$eg::rule::pfet_bottom - $eg::rule::gate_endcap}]
set top   $eg::rule::row_height
set head  1.165

# Two strips with a diffusion break between them. Gates from left to
# right are CN A B | B A CN XN.
#   nFET  COUT CN VGND A n1 B CN | s B XN A s CN VGND XN SUM
#   pFET  COUT CN VPWR A CN B VPWR | VPWR B p1 A XN CN VPWR XN SUM
# The B gates face each other across the break, where a head on each
# gate, on one contact, makes the poly bar that joins them. The head
# offsets keep 0.21 um of poly between pads and gates and 0.17 um of li1
# from the output columns and the XN riser, which leaves no slack at
# these pitches.
set left_gate  0.56
set left_pitch 0.545
set break      0.99
set pitch      0.57
set edge       [expr {$eg::rule::diff_end + $eg::rule::licon + $eg::rule::licon_gate}]
set right_gate [expr {$left_gate + 2 * $left_pitch + $break}]
set b_x        2.34
set half_l     0.075

set b_left  [expr {$b_x - ($left_gate + 2 * $left_pitch + $half_l)}]
set b_right [expr {$b_x - ($right_gate + $half_l)}]
set heads_left  [list [list 0 0.125 $head] [list 1 0.08 $head] [list 2 $b_left $head]]
set heads_right [list [list 0 $b_right $head] [list 1 0.055 $head] [list 2 -0.035 $head] \
    [list 3 -0.125 $head]]

set n_left [eg::fet -device nfet_01v8_lvt -w 0.52 -l 0.15 -fingers 3 -contacts {0 1 3} \
    -pitch $left_pitch -origin [list [expr {$left_gate - $edge}] $eg::rule::nfet_bottom] \
    -gate_top $meet -heads $heads_left]
set p_left [eg::fet -device pfet_01v8 -w 0.65 -l 0.15 -fingers 3 -contacts both \
    -pitch $left_pitch -origin [list [expr {$left_gate - $edge}] $eg::rule::pfet_bottom] \
    -gate_bottom $meet]
set n_right [eg::fet -device nfet_01v8_lvt -w 0.52 -l 0.15 -fingers 4 -contacts both \
    -pitch $pitch -origin [list [expr {$right_gate - $edge}] $eg::rule::nfet_bottom] \
    -gate_top $meet -heads $heads_right]
set p_right [eg::fet -device pfet_01v8 -w 0.65 -l 0.15 -fingers 4 -contacts {0 2 3 4} \
    -pitch $pitch -origin [list [expr {$right_gate - $edge}] $eg::rule::pfet_bottom] \
    -gate_bottom $meet]

# met1 pads over one mcon: at the top or bottom of an li1 box, or wide and
# short at a given height
proc pad_top {li} {
    lassign $li x0 y0 x1 y1
    return [list [expr {$x0 - 0.03}] [expr {$y1 - 0.23}] [expr {$x1 + 0.03}] [expr {$y1 + 0.06}]]
}

proc pad_bottom {li} {
    lassign $li x0 y0 x1 y1
    return [list [expr {$x0 - 0.03}] [expr {$y0 - 0.06}] [expr {$x1 + 0.03}] [expr {$y0 + 0.23}]]
}

proc pad_wide {li y0 y1} {
    lassign $li x0 - x1 -
    return [list [expr {$x0 - 0.06}] $y0 [expr {$x1 + 0.06}] $y1]
}

# A pad and its met1 up or down to a track
proc riser {pad y0 y1} {
    eg::via_stack -from li1 -to met1 -box $pad
    lassign $pad x0 - x1 -
    eg::wire met1 [list $x0 [expr {min($y0, [lindex $pad 1])}] $x1 [expr {max($y1, [lindex $pad 3])}]]
}

# ------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------

foreach {fet k} [list $n_left 1 $n_right 3] {
    lassign [eg::column_li $fet $k] x0 y0 x1 y1
    eg::wire li1 [list $x0 0 $x1 $y0]
}
foreach {fet k} [list $p_left 1 $p_left 3 $p_right 0 $p_right 3] {
    lassign [eg::column_li $fet $k] x0 y0 x1 y1
    eg::wire li1 [list $x0 $y1 $x1 $top]
}

# ------------------------------------------------------------------------
# A on met1 below the head row
# ------------------------------------------------------------------------

# Each pad is wide and short, to keep 0.14 um below the CN track
set a_y0 0.75
set a_y1 0.91
set a_x {}
foreach {fet k} [list $n_left 1 $n_right 1] {
    set pad [pad_wide [eg::head_li $fet $k] 1.05 1.28]
    riser $pad $a_y0 $a_y1
    lappend a_x [lindex $pad 0] [lindex $pad 2]
}
eg::wire met1 [list [lindex $a_x 0] $a_y0 [lindex $a_x end] $a_y1]

# ------------------------------------------------------------------------
# Node s on met1 under A
# ------------------------------------------------------------------------

set s_y0 0.38
set s_y1 0.61
set s_x {}
foreach k {0 2} {
    set pad [pad_wide [eg::column_li $n_right $k] $s_y0 $s_y1]
    eg::via_stack -from li1 -to met1 -box $pad
    lappend s_x [lindex $pad 0] [lindex $pad 2]
}
eg::wire met1 [list [lindex $s_x 0] $s_y0 [lindex $s_x end] 0.535]

# ------------------------------------------------------------------------
# CN on met1 above the head row
# ------------------------------------------------------------------------

# The track starts at the B pin's keep-out. The NAND's nFET drain climbs
# on li1 to its mcon in the head row, clear of the A track below.
set cn_y0 [lindex [eg::access_keepout [eg::head_li $n_left 2]] 0 3]
set cn_y1 [expr {$cn_y0 + 0.16}]
lassign [eg::column_li $n_left 3] x0 y0 x1 y1
eg::wire li1 [list $x0 $y1 $x1 1.33]
set cn_x {}
foreach pad [list [pad_top [eg::head_li $n_left 0]] \
                  [list [expr {$x0 - 0.03}] 1.05 [expr {$x1 + 0.03}] 1.34] \
                  [pad_bottom [eg::column_li $p_left 2]] \
                  [pad_top [eg::head_li $n_right 2]]] {
    riser $pad $cn_y0 $cn_y1
    lappend cn_x [lindex $pad 0] [lindex $pad 2]
}
eg::wire met1 [list [lindex $cn_x 0] $cn_y0 [lindex $cn_x end] $cn_y1]

# ------------------------------------------------------------------------
# XN
# ------------------------------------------------------------------------

# The nFET drain climbs over the uncontacted p1 column and drops to the
# pFET drain above the pull-ups. The SUM inverter's head takes XN on a
# met1 track above CN.
lassign [eg::column_li $n_right 1] nx0 ny0 nx1 ny1
lassign [eg::column_li $p_right 2] px0 py0 px1 py1
set bar_y1 [expr {$top - $eg::rule::strap_half - $eg::rule::li_space}]
set bar_y0 [expr {$bar_y1 - 0.17}]
eg::wire li1 [list $nx0 $ny1 $nx1 $bar_y1]
eg::wire li1 [list $px0 $py1 $px1 $bar_y1]
eg::wire li1 [list $nx0 $bar_y0 $px1 $bar_y1]

set xn_y0 [expr {$cn_y1 + 0.17}]
set xn_y1 [expr {$xn_y0 + 0.23}]
set pad [pad_wide [eg::column_li $p_right 2] $xn_y0 $xn_y1]
eg::via_stack -from li1 -to met1 -box $pad
set head_pad [pad_top [eg::head_li $n_right 3]]
riser $head_pad $xn_y0 $xn_y1
eg::wire met1 [list [lindex $pad 0] $xn_y0 [lindex $head_pad 2] $xn_y1]

# ------------------------------------------------------------------------
# Outputs and pins
# ------------------------------------------------------------------------

# The output columns widen toward the side edges to reach the track grid
lassign [eg::column_li $n_left 0] nx0 ny0 nx1 ny1
lassign [eg::column_li $p_left 0] px0 py0 px1 py1
eg::pin COUT 7 output [list 0.215 $ny0 $nx1 $py1]

lassign [eg::column_li $n_right 4] nx0 ny0 nx1 ny1
lassign [eg::column_li $p_right 4] px0 py0 px1 py1
set width [dict get $frame width]
eg::pin SUM 8 output [list $nx0 $ny0 [expr {$width - 0.215}] $py1]

# Input pins widened to the x = 3.45 and 2.53 tracks
lassign [eg::head_li $n_right 1] x0 y0 x1 y1
eg::pin A 1 input [list $x0 $y0 3.465 $y1]
lassign [eg::head_li $n_left 2] x0 y0 x1 y1
eg::pin B 2 input [list $x0 $y0 2.545 $y1]
