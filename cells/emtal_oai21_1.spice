* ==============================================================================
* emtal_oai21_1.spice : OR-AND-invert, Y = !((A1 | A2) & B1)
* ==============================================================================

.subckt emtal_oai21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 Y    A1 m    VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.18
XMNA2 Y    A2 m    VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.18
XMNB1 m    B1 VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMPA1 x    A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPA2 Y    A2 x    VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPB1 Y    B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
.ends
