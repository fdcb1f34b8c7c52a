* ==============================================================================
* emtal_tie.spice : tie cell, HI = 1 and LO = 0
* ==============================================================================

.subckt emtal_tie HI LO VGND VNB VPB VPWR
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends
