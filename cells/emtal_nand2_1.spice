* ==============================================================================
* emtal_nand2_1.spice : two-input NAND, Y = !(A & B)
* ==============================================================================

.subckt emtal_nand2_1 A B VGND VNB VPB VPWR Y
XMNA Y    A int  VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNB int  B VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMPA Y    A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPB Y    B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
.ends
