* ------------------------------------------------------------------------
* eg_maj3_1.cdl   three-input majority, schematic
* ------------------------------------------------------------------------

* Mirror stage to XN = !maj(A, B, C), then an output inverter. Each
* network holds the A-B stack and C in series with A parallel to B.
.SUBCKT eg_maj3_1 A B C VGND VNB VPB VPWR X
XMNA1 k   A  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNB1 XN  B  k    VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNA2 m   A  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNB2 m   B  VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNC  XN  C  m    VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPA1 kp  A  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPB1 XN  B  kp   VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPA2 mp  A  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPB2 mp  B  VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPC  XN  C  mp   VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMNX  X   XN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPX  X   XN VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
.ENDS
