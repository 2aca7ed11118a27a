# Write the routed block and its summary

write_def $out/gimux_block.def
write_db $out/gimux_block.odb

# Count the cells and their area, fill apart
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_width [expr {double([$core dx]) / $dbu}]
set core_height [expr {double([$core dy]) / $dbu}]
set counts [dict create]
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    dict incr counts [$master getName]
    if {[$master getType] ne "CORE_SPACER"} {
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
    }
}

# Write the summary and print it
set lines [list [format "core area: %.2f um2 (%.2f x %.2f um)" \
    [expr {$core_width * $core_height}] $core_width $core_height]]
lappend lines "rows: [llength [$block getRows]]"
foreach name [lsort [dict keys $counts]] {
    lappend lines "cells $name: [dict get $counts $name]"
}
lappend lines "instances: [llength [$block getInsts]]"
lappend lines "routing violations: $violations"
lappend lines [format "utilisation: %.1f%% (cells and taps over the core, fill apart)" \
    [expr {100.0 * $cell_area / ($core_width * $core_height)}]]
set summary [open $out/summary.txt w]
puts $summary [join $lines \n]
close $summary
puts [join $lines \n]
