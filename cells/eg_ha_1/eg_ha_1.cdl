* ------------------------------------------------------------------------
* eg_ha_1.cdl   half adder, schematic
* ------------------------------------------------------------------------

* CN = !(A & B) and COUT its inverse. XN = !((A | B) & CN) is the
* exclusive NOR, and SUM its inverse.
.SUBCKT eg_ha_1 A B VGND VNB VPB VPWR COUT SUM

* Carry NAND
XMNA1 n1  A  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNB1 CN  B  n1   VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPA1 CN  A  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPB1 CN  B  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* Sum OAI. CN sits at the VGND end of the pull-down and B at the VPWR
* end of the series pull-up, which gives the layout one diffusion break.
XMNA2 XN  A  s    VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNB2 XN  B  s    VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNK  s   CN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPB2 p1  B  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPA2 XN  A  p1   VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPK  XN  CN VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* Output inverters
XMNCO COUT CN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPCO COUT CN VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMNSO SUM  XN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPSO SUM  XN VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
.ENDS
