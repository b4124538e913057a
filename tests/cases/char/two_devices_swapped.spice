* two_devices_swapped.spice  netlist case of the characteriser's tests
.subckt eg_test A VGND VNB VPB VPWR Y
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.41 as=0.12 ps=1.41 w=0.42 l=0.15
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.18 pd=1.87 as=0.18 ps=1.87 w=0.65 l=0.15
Cw0 A Y 1e-15
Cw1 VGND Y 2e-15
.ends eg_test
