# Read the technology, the cells, their timing and the netlist

# Read the kit's technology LEF
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# Read the committed site and cell LEF
read_lef $root/lef/gimux_site.lef
foreach lef [lsort [glob $root/lef/gimux_*.lef]] {
    if {[file tail $lef] ne "gimux_site.lef"} {
        read_lef $lef
    }
}

# Read the committed Liberty of both timing corners
define_corners tt ss
foreach corner {tt ss} {
    read_liberty -corner $corner $root/lib/gimux_$corner.lib
}

# Link the netlist
read_verilog $flow_dir/gimux_block.v
link_design gimux_block
