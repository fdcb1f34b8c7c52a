* ==============================================================================
* emtal_th23w2s_1.spice : MTNCL TH23w2 with sleep, Z = !S & (A | (B & C))
* ==============================================================================

* X = !(A | (B & C)) drives a NOR with S. The sleep pMOS sits in series with
* the X pMOS of the NOR, so a high S opens the only pull-up of Z.
.subckt emtal_th23w2s_1 A B C S VGND VNB VPB VPWR Z
* set and its complement
XMNA  X  A VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNB  X  B n1   VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNC  n1 C VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMPA  p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPB  X  B p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPC  X  C p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
* output NOR with the sleep devices
XMNX  Z  X VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNS  Z  S VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMPX  q  X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPS  Z  S q    VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
.ends
