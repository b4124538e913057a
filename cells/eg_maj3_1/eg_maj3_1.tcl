# ------------------------------------------------------------------------
# eg_maj3_1.tcl   three-input majority, layout
# ------------------------------------------------------------------------

set frame [eg::row_frame -sites 9 -inputs 3]
set meet  [expr {$eg::rule::pfet_bottom - $eg::rule::gate_endcap}]
set top   $eg::rule::row_height

# Gates from left to right are C B A A B XN. The nFET columns are m, XN,
# k, VGND, m, VGND and X, the pFET columns mp, XN, kp, VPWR, mp, VPWR and
# X. A poly bar joins the two A gates under one head on the x = 2.07
# track. The other heads are offset from their gates to keep 0.21 um of
# poly from the next gate and 0.17 um of li1 from the XN and X columns.
# Below a pitch of 0.545 um the inverter head cannot do both.
set heads {{0 -0.13 1.165} {1 0.09 1.165} {2 0.28 1.165} {4 -0.08 1.165}
           {5 -0.135 1.165}}
set nfet [eg::fet -device nfet_01v8_lvt -w 0.52 -l 0.15 -fingers 6 \
    -contacts {0 1 3 4 5 6} -pitch 0.56 -origin [list 0.31 $eg::rule::nfet_bottom] \
    -gate_top $meet -heads $heads -bars {{2 3 1.165}}]
set pfet [eg::fet -device pfet_01v8 -w 0.65 -l 0.15 -fingers 6 \
    -contacts {0 1 3 4 5 6} -pitch 0.56 -origin [list 0.31 $eg::rule::pfet_bottom] \
    -gate_bottom $meet]

# Sources to the rail straps
foreach k {3 5} {
    lassign [eg::column_li $nfet $k] x0 y0 x1 y1
    eg::wire li1 [list $x0 0 $x1 $y0]
}
lassign [eg::column_li $pfet 5] x0 y0 x1 y1
eg::wire li1 [list $x0 $y1 $x1 $top]

# The mp bar crosses above the middle VPWR column, which climbs to its
# rail on met1. Its mcon sits high on the contact to clear the B bar.
lassign [eg::column_li $pfet 3] x0 y0 x1 y1
set riser_y0 [expr {$y1 - 0.16}]
eg::wire li1 [list $x0 $y1 $x1 [expr {$y1 + 0.15}]]
eg::via_stack -from li1 -to met1 -box [list [expr {$x0 - 0.03}] $riser_y0 \
    [expr {$x1 + 0.03}] [expr {$riser_y0 + 0.29}]]
eg::wire met1 [list [expr {$x0 - 0.03}] $riser_y0 [expr {$x1 + 0.03}] $top]

# Node mp on li1 above the pull-ups
lassign [eg::column_li $pfet 0] ax0 ay0 ax1 ay1
lassign [eg::column_li $pfet 4] bx0 by0 bx1 by1
set bar_y1 [expr {$top - $eg::rule::strap_half - $eg::rule::li_space}]
set bar_y0 [expr {$bar_y1 - 0.17}]
eg::wire li1 [list $ax0 $ay1 $ax1 $bar_y1]
eg::wire li1 [list $bx0 $by1 $bx1 $bar_y1]
eg::wire li1 [list $ax0 $bar_y0 $bx1 $bar_y1]

# Node m on met1, low across the pull-downs to leave room for XN above
lassign [eg::column_li $nfet 0] ax0 ay0 ax1 ay1
lassign [eg::column_li $nfet 4] bx0 by0 bx1 by1
set m_y0   0.38
set m_y1   0.61
set m_bar  0.535
eg::via_stack -from li1 -to met1 -box [list [expr {$ax0 - 0.06}] $m_y0 [expr {$ax1 + 0.06}] $m_y1]
eg::via_stack -from li1 -to met1 -box [list [expr {$bx0 - 0.06}] $m_y0 [expr {$bx1 + 0.06}] $m_y1]
eg::wire met1 [list [expr {$ax0 - 0.06}] $m_y0 [expr {$bx1 + 0.06}] $m_bar]

# XN column between the drains
lassign [eg::column_li $nfet 1] nx0 ny0 nx1 ny1
lassign [eg::column_li $pfet 1] px0 py0 px1 py1
eg::wire li1 [list $nx0 $ny0 $nx1 $py1]

# XN to the inverter head on met1, between node m and the keep-out of
# the head-row pins (y 0.92 to 1.46 around track 1.19)
lassign [eg::head_li $nfet 4] hx0 hy0 hx1 hy1
set xn_pad 0.68
set xn_y0  0.75
set xn_y1  0.91
set riser [list [expr {$hx0 - 0.03}] [expr {$hy0 + 0.02}] [expr {$hx1 + 0.03}] [expr {$hy1 - 0.02}]]
eg::via_stack -from li1 -to met1 -box [list [expr {$nx0 - 0.06}] $xn_pad [expr {$nx1 + 0.06}] $xn_y1]
eg::via_stack -from li1 -to met1 -box $riser
eg::wire met1 [list [expr {$nx0 - 0.06}] $xn_y0 [lindex $riser 2] $xn_y1]
eg::wire met1 [list [lindex $riser 0] $xn_y0 [lindex $riser 2] [lindex $riser 3]]

# B heads joined on met1 above the A pin's keep-out. OpenROAD accepts an
# access point only if a 0.42 um met1 stub also fits along the track, so
# each riser is as narrow as its mcon allows, to let the A stub pass, and
# its mcon sits at the top of the head, to clear the XN bar.
set b_y0   [lindex [eg::access_keepout [eg::head_li $nfet 2]] 0 3]
set b_y1   [expr {min($b_y0 + 0.23, $riser_y0 - $eg::rule::m1_space)}]
set b_x {}
foreach k {1 3} {
    lassign [eg::head_li $nfet $k] x0 y0 x1 y1
    set pad [list [expr {$x0 - 0.03}] [expr {$y1 - 0.23}] [expr {$x1 + 0.03}] [expr {$y1 + 0.06}]]
    eg::via_stack -from li1 -to met1 -box $pad
    eg::wire met1 [list [lindex $pad 0] [lindex $pad 1] [lindex $pad 2] $b_y1]
    lappend b_x [lindex $pad 0] [lindex $pad 2]
}
eg::wire met1 [list [lindex $b_x 0] $b_y0 [lindex $b_x end] $b_y1]

# Output column. Its pin lies on track 1.87 over the pull-up, because in
# the head row the XN riser is within 0.2 um of the column.
lassign [eg::column_li $nfet 6] nx0 ny0 nx1 ny1
lassign [eg::column_li $pfet 6] px0 py0 px1 py1
eg::wire li1 [list $nx0 $ny0 $nx1 $py1]
eg::pin X 8 output [list $nx0 $py0 3.925 $py1]

# Input pins on the track grid. B takes its left head, as a pin on the
# right one would bring its keep-out over the XN riser.
eg::pin A 1 input [eg::head_li $nfet 2]
lassign [eg::head_li $nfet 1] x0 y0 x1 y1
eg::pin B 2 input [list $x0 $y0 1.61 $y1]
lassign [eg::head_li $nfet 0] x0 y0 x1 y1
eg::pin C 3 input [list 0.215 $y0 $x1 $y1]
