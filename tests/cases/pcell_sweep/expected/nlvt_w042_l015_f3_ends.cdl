* nlvt_w042_l015_f3_ends.cdl, the schematic that tests/sweep_build.tcl must write for this instance, worked out from its line in instances.txt

.SUBCKT nlvt_w042_l015_f3_ends D G S B
XM0 S G n1 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM1 n1 G n2 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM2 n2 G D B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ENDS
