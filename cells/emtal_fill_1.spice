* ==============================================================================
* emtal_fill_1.spice : one-site filler, no devices
* ==============================================================================

.subckt emtal_fill_1 VGND VNB VPB VPWR
.ends
