# ------------------------------------------------------------------------
# eg_a21oi_1.tcl   two-input AND into two-input NOR, layout
# ------------------------------------------------------------------------

set frame [eg::row_frame -sites 6 -inputs 3]
set meet  [expr {$eg::rule::pfet_bottom - $eg::rule::gate_endcap}]

# Gates from left to right are A2, A1, B1 and B1, so A1 keeps the VGND end
# of the stack. The nFET columns are Y, n1, VGND, Y and VGND, the pFET
# columns p1, VPWR, p1, Y and p1, and column 3 carries Y straight through
# the head row. A poly bar joins the B1 gates under a single head, which
# is offset to keep 0.17 um of li1 from that column.
set heads {{0 0 1.165} {1 0 1.165} {3 0.095 1.165}}
set nfet [eg::fet -device nfet_01v8_lvt -w 0.52 -l 0.15 -fingers 4 -contacts {0 2 3 4} \
    -pitch 0.49 -origin [list 0.285 $eg::rule::nfet_bottom] -gate_top $meet \
    -heads $heads -bars {{2 3 1.165}}]
set pfet [eg::fet -device pfet_01v8 -w 0.65 -l 0.15 -fingers 4 -contacts both \
    -pitch 0.49 -origin [list 0.285 $eg::rule::pfet_bottom] -gate_bottom $meet]

proc via_box {li} {
    lassign $li x0 y0 x1 y1
    return [list [expr {$x0 - 0.03}] [expr {$y0 + 0.02}] [expr {$x1 + 0.03}] [expr {$y1 - 0.02}]]
}

# VGND
foreach k {2 4} {
    lassign [eg::column_li $nfet $k] x0 y0 x1 y1
    eg::wire li1 [list $x0 0 $x1 $y0]
}

# The three p1 columns meet on an li1 bar above the pFET, so VPWR
# climbs to its rail on met1
set bar_y0 [expr {[lindex [eg::column_li $pfet 1] 3] + $eg::rule::li_space}]
set bar_y1 [expr {$eg::rule::row_height - $eg::rule::strap_half - $eg::rule::li_space}]
foreach k {0 2 4} {
    lassign [eg::column_li $pfet $k] x0 y0 x1 y1
    eg::wire li1 [list $x0 $y0 $x1 $bar_y1]
}
set left  [lindex [eg::column_li $pfet 0] 0]
set right [lindex [eg::column_li $pfet 4] 2]
eg::wire li1 [list $left $bar_y0 $right $bar_y1]

set supply [via_box [eg::column_li $pfet 1]]
eg::via_stack -from li1 -to met1 -box $supply
lassign $supply x0 y0 x1 y1
eg::wire met1 [list $x0 $y0 $x1 $eg::rule::row_height]

# Output column on li1, with the outer nFET drain joined on met1 below
# the head row
lassign [eg::column_li $nfet 3] nx0 ny0 nx1 ny1
lassign [eg::column_li $pfet 3] px0 py0 px1 py1
eg::wire li1 [list $nx0 $ny0 $nx1 $py1]

set outer [via_box [eg::column_li $nfet 0]]
set inner [via_box [eg::column_li $nfet 3]]
foreach box [list $outer $inner] {
    eg::via_stack -from li1 -to met1 -box $box
}
eg::wire met1 [list [lindex $outer 0] [lindex $outer 1] [lindex $inner 2] [lindex $inner 3]]

# Pins on the track grid. Y widens over its pFET contact up to the li1
# spacing from the p1 column, which reaches the track at x = 2.07.
set p1_left [lindex [eg::column_li $pfet 4] 0]
eg::pin Y 8 output [list $px0 $py0 [expr {$p1_left - $eg::rule::li_space}] $py1]
eg::pin A1 1 input [eg::head_li $nfet 1]
eg::pin A2 2 input [eg::head_li $nfet 0]
lassign [eg::head_li $nfet 2] x0 y0 x1 y1
eg::pin B1 3 input [list $x0 $y0 2.545 $y1]
