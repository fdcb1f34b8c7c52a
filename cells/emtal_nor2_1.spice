* ==============================================================================
* emtal_nor2_1.spice : two-input NOR, Y = !(A | B)
* ==============================================================================

.subckt emtal_nor2_1 A B VGND VNB VPB VPWR Y
XMNA Y    A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XMNB Y    B VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XMPA Y    A int  VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPB int  B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
.ends
