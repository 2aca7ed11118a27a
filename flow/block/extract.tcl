# Parasitics of the routed block

# Extract with the OpenRCX rules of the kit's platform in the flow scripts
if {![info exists ::env(FLOW_HOME)]} {
    error "FLOW_HOME is not set"
}
set rules $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
if {![file isfile $rules]} {
    error "missing $rules"
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $out/gimux_block.spef

# The rules hold one process corner, so tt and ss read the same SPEF
foreach corner {tt ss} {
    read_spef -corner $corner $out/gimux_block.spef
}
