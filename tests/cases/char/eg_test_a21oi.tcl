# ------------------------------------------------------------------------
# eg_test_a21oi.tcl   catalogue entry of the netlist case
# ------------------------------------------------------------------------

library::cell eg_test_a21oi \
    inputs  {A1 A2 B1} \
    outputs {Y {!((A1 & A2) | B1)}} \
    kit     sky130_fd_sc_hd__a21oi_1
