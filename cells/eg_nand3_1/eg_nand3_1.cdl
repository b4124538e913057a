* ------------------------------------------------------------------------
* eg_nand3_1.cdl   three-input NAND, schematic
* ------------------------------------------------------------------------

.SUBCKT eg_nand3_1 A B C VGND VNB VPB VPWR Y
XMNA Y  A n1   VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNB n1 B n2   VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNC n2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPA Y  A VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPB Y  B VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPC Y  C VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
.ENDS
