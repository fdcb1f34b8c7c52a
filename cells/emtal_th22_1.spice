* ==============================================================================
* emtal_th22_1.spice : NCL C-element, Z sets on A & B, resets on !A & !B
* ==============================================================================

.subckt emtal_th22_1 A B VGND VNB VPB VPWR Z
* set: A and B
XMNB  X  B n1   VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNA  n1 A VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
* hold1: Z, with A or B
XMNHZ X  Z n2   VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNHA n2 A VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNHB n2 B VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
* reset: A and B low
XMPB  X  B p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPA  p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
* hold0: Z low, with the complement of set
XMPHZ X  Z p2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPHA p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPHB p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
* output inverter
XMNZ  Z  X VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMPZ  Z  X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
.ends
