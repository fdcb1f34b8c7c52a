* ==============================================================================
* emtal_aoi21_1.spice : AND-OR-invert, Y = !((A1 & A2) | B1)
* ==============================================================================

* The nMOS are drawn long to slow their fall against the two-pMOS rise.
.subckt emtal_aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA2 Y      A2 series VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.18
XMNA1 series A1 VGND   VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.18
XMNB1 Y      B1 VGND   VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.50
XMPA1 pullup A1 VPWR   VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPA2 pullup A2 VPWR   VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPB1 Y      B1 pullup VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
.ends
