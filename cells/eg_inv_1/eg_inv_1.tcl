# ------------------------------------------------------------------------
# eg_inv_1.tcl   inverter, layout
# ------------------------------------------------------------------------

set frame [eg::row_frame -sites 3 -inputs 1]
set meet  [expr {$eg::rule::pfet_bottom - $eg::rule::gate_endcap}]

set nfet [eg::fet -device nfet_01v8_lvt -w 0.42 -l 0.15 -fingers 1 -contacts both \
    -origin [list 0.33 $eg::rule::nfet_bottom] -gate_top $meet -heads {{0 -0.205 1.165}}]
set pfet [eg::fet -device pfet_01v8 -w 0.65 -l 0.15 -fingers 1 -contacts both \
    -origin [list 0.33 $eg::rule::pfet_bottom] -gate_bottom $meet]

# Sources to the rail straps
lassign [eg::column_li $nfet 0] x0 y0 x1 y1
eg::wire li1 [list $x0 0 $x1 $y0]
lassign [eg::column_li $pfet 0] x0 y0 x1 y1
eg::wire li1 [list $x0 $y1 $x1 $eg::rule::row_height]

# Output: both drains, with a pin on the track grid
lassign [eg::column_li $nfet 1] nx0 ny0 nx1 ny1
lassign [eg::column_li $pfet 1] px0 py0 px1 py1
eg::wire li1 [list $nx0 $ny0 $nx1 $py1]
eg::pin Y 6 output [list $nx0 1.00 1.20 1.33]

# Input pin on the gate head
lassign [eg::head_li $nfet 0] hx0 hy0 hx1 hy1
eg::pin A 1 input [list 0.215 $hy0 $hx1 $hy1]
