# ==============================================================================
# route.tcl : place and route a block on emtal7t rows
# ==============================================================================

# Run from the project's root:
#   openroad -no_init -exit flow/route.tcl
# with BLOCK (the top module), OUT (the run folder) and TECH_LEF (the kit's
# technology LEF), as make blocks sets them. NETLIST (default rtl/BLOCK.v)
# and UTILISATION (default 45, in % of the core) are optional.

set block    $::env(BLOCK)
set out      $::env(OUT)
set threads  4
set seed     42             ;# detailed router; placement and pin placement take no seed here
set tech_lef $::env(TECH_LEF)
set netlist  [expr {[info exists ::env(NETLIST)] ? $::env(NETLIST) : "rtl/$block.v"}]
set percent  [expr {[info exists ::env(UTILISATION)] ? $::env(UTILISATION) : 45}]

file mkdir $out
set_thread_count $threads

# ------------------------------------------------------------------------------
# Libraries and netlist
# ------------------------------------------------------------------------------
read_lef $tech_lef
read_lef lef/emtal_site.lef
foreach lef [lsort [glob lef/emtal_*.lef]] {
    if {$lef ne "lef/emtal_site.lef"} {
        read_lef $lef
    }
}
read_liberty lib/emtal_tt_025C_1v80.lib
foreach source $netlist {
    read_verilog $source
}
link_design $block

# ------------------------------------------------------------------------------
# Floorplan, tracks and taps
# ------------------------------------------------------------------------------
initialize_floorplan -site emtal7t -utilization $percent -aspect_ratio 1 -core_space 2.38

make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# A tap every 14 um in a checkerboard leaves no cell more than 14 um from a tap
# of either well, because each well is shared by two rows.
tapcell -distance 14 -tapcell_master emtal_tap -tap_prefix TAP_

# ------------------------------------------------------------------------------
# Power grid
# ------------------------------------------------------------------------------
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.60 -pitch 13.80 -offset 4.60
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# ------------------------------------------------------------------------------
# Pins and placement
# ------------------------------------------------------------------------------
place_pins -hor_layers met3 -ver_layers met2

# The target density must stay above the utilisation of a dense block.
global_placement -density [expr {max(0.60, $percent / 100.0 + 0.05)}]
detailed_placement
check_placement -verbose

filler_placement emtal_fill_1 -prefix FILL_
check_placement -verbose

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
set_routing_layers -signal met1-met5
global_route -verbose
detailed_route -or_seed $seed -output_drc $out/drc.rpt -verbose 1

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
write_db      $out/$block.odb
write_def     $out/$block.def
write_verilog $out/routed.v
