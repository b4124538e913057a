* Test input of tests/test_compare.sh: an inverter whose output an nFET
* that is always on holds low, so that it never rises to the band.
.subckt eg_test_fight A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X2 Y VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15
Cw0 Y VGND 1e-16
.ends eg_test_fight
