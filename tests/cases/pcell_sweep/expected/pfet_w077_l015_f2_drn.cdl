* pfet_w077_l015_f2_drn.cdl, the schematic that tests/sweep_build.tcl must write for this instance, worked out from its line in instances.txt

.SUBCKT pfet_w077_l015_f2_drn D G B
XM0 n0 G D B sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XM1 D G n2 B sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
.ENDS
