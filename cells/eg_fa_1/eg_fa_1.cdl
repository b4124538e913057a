* ------------------------------------------------------------------------
* eg_fa_1.cdl   mirror full adder, schematic
* ------------------------------------------------------------------------

* Mirror carry stage to CN = !maj(A, B, CIN), mirror sum stage to
* SN = !(A ^ B ^ CIN) from A, B, CIN and CN, and an output inverter on
* each. CIN sits next to CN in the carry stacks, because the carry
* arrives last in a ripple adder, and CN and CIN next to SN in the sum
* stacks.
.SUBCKT eg_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM

* Carry stage
XMNCA1 k   A   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNCB1 CN  B   k    VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNCA2 m   A   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNCB2 m   B   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNCC  CN  CIN m    VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPCA1 kp  A   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPCB1 CN  B   kp   VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPCA2 mp  A   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPCB2 mp  B   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPCC  CN  CIN mp   VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* Sum stage
XMNSA1 s   A   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNSB1 s   B   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNSC1 s   CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNSK  SN  CN  s    VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNSA2 t1  A   VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNSB2 t2  B   t1   VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNSC2 SN  CIN t2   VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPSA1 sp  A   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPSB1 sp  B   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPSC1 sp  CIN VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPSK  SN  CN  sp   VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPSA2 tp1 A   VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPSB2 tp2 B   tp1  VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPSC2 SN  CIN tp2  VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15

* Output inverters
XMNCO  COUT CN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPCO  COUT CN VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMNSO  SUM  SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPSO  SUM  SN VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
.ENDS
