* eg_test_a21oi.spice   hand-written netlist case with three side states on B1
.subckt eg_test_a21oi A1 A2 B1 VGND VNB VPB VPWR Y
XN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.41 as=0.07 ps=0.75 w=0.42 l=0.15
XN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.07 pd=0.75 as=0.12 ps=1.41 w=0.42 l=0.15
XN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.41 as=0.12 ps=1.41 w=0.42 l=0.15
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.18 pd=1.87 as=0.18 ps=1.87 w=0.65 l=0.15
XP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.18 pd=1.87 as=0.18 ps=1.87 w=0.65 l=0.15
XP3 Y B1 p1 VPB sky130_fd_pr__pfet_01v8 ad=0.18 pd=1.87 as=0.11 ps=0.99 w=0.65 l=0.15
Cw0 Y VGND 0.5e-15
Cw1 p1 VPWR 0.3e-15
.ends eg_test_a21oi
