* stack_nand3: eg_nand3_1 pull-down stack with one, two and three nFETs off
* ------------------------------------------------------------------------
* stack_nand3.sp   natural stack of eg_nand3_1 at operating points
* ------------------------------------------------------------------------

* Input levels
vhigh high 0 {vdd}
vlow  low  0 0

* One copy per vector, each with its own supplies. The name lists the
* pull-down devices that are off (A top, C at VGND).
vp_a   p_a   0 {vdd}
vg_a   g_a   0 0
vb_a   b_a   0 0
x_a    low  high high g_a   b_a   p_a   p_a   y_a   eg_nand3_1

vp_b   p_b   0 {vdd}
vg_b   g_b   0 0
vb_b   b_b   0 0
x_b    high low  high g_b   b_b   p_b   p_b   y_b   eg_nand3_1

vp_c   p_c   0 {vdd}
vg_c   g_c   0 0
vb_c   b_c   0 0
x_c    high high low  g_c   b_c   p_c   p_c   y_c   eg_nand3_1

vp_ab  p_ab  0 {vdd}
vg_ab  g_ab  0 0
vb_ab  b_ab  0 0
x_ab   low  low  high g_ab  b_ab  p_ab  p_ab  y_ab  eg_nand3_1

vp_ac  p_ac  0 {vdd}
vg_ac  g_ac  0 0
vb_ac  b_ac  0 0
x_ac   low  high low  g_ac  b_ac  p_ac  p_ac  y_ac  eg_nand3_1

vp_bc  p_bc  0 {vdd}
vg_bc  g_bc  0 0
vb_bc  b_bc  0 0
x_bc   high low  low  g_bc  b_bc  p_bc  p_bc  y_bc  eg_nand3_1

vp_abc p_abc 0 {vdd}
vg_abc g_abc 0 0
vb_abc b_abc 0 0
x_abc  low  low  low  g_abc b_abc p_abc p_abc y_abc eg_nand3_1

.option abstol=1e-24

* The pull-down is read at its own VGND source, because the VPWR reading
* is off by tens of aA. Every point is repeated at gmin 1e-24 S, and
* benches/stack_nand3.tcl refuses a leakage that moves more than 2 %.
.control
set num_threads=1
option gmin=1e-21
op
echo "supply vdd $&v(high)"
echo "stack gmin.a $&i(vg_a) $&i(vb_a) $&i(vp_a) $&v(x_a.n1) $&v(x_a.n2) $&v(y_a)"
echo "stack gmin.b $&i(vg_b) $&i(vb_b) $&i(vp_b) $&v(x_b.n1) $&v(x_b.n2) $&v(y_b)"
echo "stack gmin.c $&i(vg_c) $&i(vb_c) $&i(vp_c) $&v(x_c.n1) $&v(x_c.n2) $&v(y_c)"
echo "stack gmin.ab $&i(vg_ab) $&i(vb_ab) $&i(vp_ab) $&v(x_ab.n1) $&v(x_ab.n2) $&v(y_ab)"
echo "stack gmin.ac $&i(vg_ac) $&i(vb_ac) $&i(vp_ac) $&v(x_ac.n1) $&v(x_ac.n2) $&v(y_ac)"
echo "stack gmin.bc $&i(vg_bc) $&i(vb_bc) $&i(vp_bc) $&v(x_bc.n1) $&v(x_bc.n2) $&v(y_bc)"
echo "stack gmin.abc $&i(vg_abc) $&i(vb_abc) $&i(vp_abc) $&v(x_abc.n1) $&v(x_abc.n2) $&v(y_abc)"
option gmin=1e-24
op
echo "stack gmin_low.a $&i(vg_a) $&i(vb_a) $&i(vp_a) $&v(x_a.n1) $&v(x_a.n2) $&v(y_a)"
echo "stack gmin_low.b $&i(vg_b) $&i(vb_b) $&i(vp_b) $&v(x_b.n1) $&v(x_b.n2) $&v(y_b)"
echo "stack gmin_low.c $&i(vg_c) $&i(vb_c) $&i(vp_c) $&v(x_c.n1) $&v(x_c.n2) $&v(y_c)"
echo "stack gmin_low.ab $&i(vg_ab) $&i(vb_ab) $&i(vp_ab) $&v(x_ab.n1) $&v(x_ab.n2) $&v(y_ab)"
echo "stack gmin_low.ac $&i(vg_ac) $&i(vb_ac) $&i(vp_ac) $&v(x_ac.n1) $&v(x_ac.n2) $&v(y_ac)"
echo "stack gmin_low.bc $&i(vg_bc) $&i(vb_bc) $&i(vp_bc) $&v(x_bc.n1) $&v(x_bc.n2) $&v(y_bc)"
echo "stack gmin_low.abc $&i(vg_abc) $&i(vb_abc) $&i(vp_abc) $&v(x_abc.n1) $&v(x_abc.n2) $&v(y_abc)"
.endc
.end
