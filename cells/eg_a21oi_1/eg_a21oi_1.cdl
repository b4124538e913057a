* ------------------------------------------------------------------------
* eg_a21oi_1.cdl   two-input AND into two-input NOR, schematic
* ------------------------------------------------------------------------

* B1 has two fingers in each network, which widens the series pull-up.
.SUBCKT eg_a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1  n1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNA2  Y  A2 n1   VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNB1a Y  B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMNB1b Y  B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPA1  p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPA2  p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPB1a Y  B1 p1   VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
XMPB1b Y  B1 p1   VPB sky130_fd_pr__pfet_01v8     w=0.65 l=0.15
.ENDS
