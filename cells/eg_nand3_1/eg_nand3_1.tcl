# ------------------------------------------------------------------------
# eg_nand3_1.tcl   three-input NAND, layout
# ------------------------------------------------------------------------

set frame [eg::row_frame -sites 5 -inputs 3]
set meet  [expr {$eg::rule::pfet_bottom - $eg::rule::gate_endcap}]

# Gates from left to right are C, B and A, so A drives the output node
# of the stack.
set heads {{0 0 1.165} {1 0 1.165} {2 0 1.165}}
set nfet [eg::fet -device nfet_01v8_lvt -w 0.52 -l 0.15 -fingers 3 -contacts {0 3} \
    -pitch 0.49 -origin [list 0.30 $eg::rule::nfet_bottom] -gate_top $meet -heads $heads]
set pfet [eg::fet -device pfet_01v8 -w 0.65 -l 0.15 -fingers 3 -contacts both \
    -pitch 0.49 -origin [list 0.30 $eg::rule::pfet_bottom] -gate_bottom $meet]

# Sources to the rail straps
lassign [eg::column_li $nfet 0] x0 y0 x1 y1
eg::wire li1 [list $x0 0 $x1 $y0]
foreach k {0 2} {
    lassign [eg::column_li $pfet $k] x0 y0 x1 y1
    eg::wire li1 [list $x0 $y1 $x1 $eg::rule::row_height]
}

# Output: the nFET drain climbs to the right pFET drain on li1, clear of
# the A head, and the left pFET drain joins on met1 above the heads
lassign [eg::column_li $pfet 1] ax0 ay0 ax1 ay1
lassign [eg::column_li $pfet 3] bx0 by0 bx1 by1
lassign [eg::column_li $nfet 3] nx0 ny0 nx1 ny1
set head_x1 [lindex [eg::head_li $nfet 2] 2]
set riser [list [expr {$head_x1 + $eg::rule::li_space}] $ny0 2.08 $by1]
eg::wire li1 $riser

set top_y0 [expr {$ay0 + 0.02}]
set top_y1 [expr {$ay1 - 0.02}]
eg::via_stack -from li1 -to met1 -box [list [expr {$ax0 - 0.03}] $top_y0 [expr {$ax1 + 0.03}] $top_y1]
eg::via_stack -from li1 -to met1 -box [list [expr {$bx0 - 0.03}] $top_y0 [expr {$bx1 + 0.03}] $top_y1]
eg::wire met1 [list [expr {$ax0 - 0.03}] $top_y0 [expr {$bx1 + 0.03}] $top_y1]
eg::pin Y 8 output $riser

# Input pins on the gate heads
eg::pin C 3 input [eg::head_li $nfet 0]
eg::pin B 2 input [eg::head_li $nfet 1]
eg::pin A 1 input [eg::head_li $nfet 2]
