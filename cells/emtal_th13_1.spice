* ==============================================================================
* emtal_th13_1.spice : NCL TH13, Z = A | B | C
* ==============================================================================

.subckt emtal_th13_1 A B C VGND VNB VPB VPWR Z
* NOR of the inputs
XMNA  Y  A VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNB  Y  B VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNC  Y  C VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMPA  p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPB  p2 B p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPC  Y  C p2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
* output inverter
XMNZ  Z  Y VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMPZ  Z  Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
.ends
