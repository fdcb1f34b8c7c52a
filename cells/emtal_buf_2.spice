* ==============================================================================
* emtal_buf_2.spice : buffer of drive 2, X = A
* ==============================================================================

.subckt emtal_buf_2 A VGND VNB VPB VPWR X
* input inverter
XMNA  n A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XMPA  n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6   l=0.15
* output inverter, two fingers
XMNX1 X n VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMNX2 X n VGND VNB sky130_fd_pr__nfet_01v8     w=0.48  l=0.15
XMPX1 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
XMPX2 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.835 l=0.15
.ends
