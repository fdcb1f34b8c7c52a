* ==============================================================================
* emtal_th23w2_1.spice : NCL TH23w2, Z sets on A | B & C, resets on !A & !B & !C
* ==============================================================================

.subckt emtal_th23w2_1 A B C VGND VNB VPB VPWR Z
* set: A, or B and C
XMNA  X  A VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNB  X  B n1   VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNC  n1 C VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
* hold1: Z, with B or C
XMNHB X  B n2   VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNHC X  C n2   VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNHZ n2 Z VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
* reset: A, B and C all low
XMPA  X  A p2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPB  p2 B p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPC  p1 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
* hold0: Z low, with the complement of set
XMPHA X  A p4   VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPHZ p4 Z p3   VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPHB p3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPHC p3 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
* output inverter
XMNZ  Z  X VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMPZ  Z  X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
.ends
