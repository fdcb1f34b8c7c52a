# ==============================================================================
# extract.tcl : OpenRCX extraction of a routed block
# ==============================================================================

# Run from the project's root:
#   openroad -no_init -exit flow/extract.tcl
# with BLOCK and OUT as for route.tcl, and RCX_RULES (the sky130hd
# platform's rcx_patterns.rules). Writes OUT/BLOCK.spef.

set block    $::env(BLOCK)
set out      $::env(OUT)
set rules    $::env(RCX_RULES)

foreach path [list $out/$block.odb $rules] {
    if {![file isfile $path]} {
        puts stderr "extract: $path is missing"
        exit 1
    }
}

read_db $out/$block.odb

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $out/$block.spef

# extract_parasitics leaves BLOCK.totCap in the working folder.
file delete $block.totCap
