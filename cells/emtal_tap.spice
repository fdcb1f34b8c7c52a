* ==============================================================================
* emtal_tap.spice : well tap, no devices
* ==============================================================================

.subckt emtal_tap VGND VPWR
.ends
