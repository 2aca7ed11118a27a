# Pin access of the row cells and blocks

# OpenROAD runs this file as openroad -exit -no_init pin_access.tcl and takes its settings from the environment:
# GIMUX_TECH_LEF, GIMUX_LEF (the folder of the cell LEF), GIMUX_CELLS, GIMUX_TRACKS ("lef" or four numbers in um) and GIMUX_OUT.
# GIMUX_CELLS may name row cells and blocks (LEF CLASS BLOCK) alike.

# Read the settings
foreach name {GIMUX_TECH_LEF GIMUX_LEF GIMUX_CELLS GIMUX_TRACKS GIMUX_OUT} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
}
set out $::env(GIMUX_OUT)
set cells $::env(GIMUX_CELLS)
set tracks $::env(GIMUX_TRACKS)
file mkdir $out

# Read the technology, the site and the cells
set lefs [list $::env(GIMUX_TECH_LEF) [file join $::env(GIMUX_LEF) gimux_site.lef]]
foreach cell $cells {
    lappend lefs [file join $::env(GIMUX_LEF) $cell.lef]
}
foreach lef $lefs {
    if {![file isfile $lef]} {
        error "$lef: no such LEF"
    }
    read_lef $lef
}

# Tell the row cells from the blocks, keeping their order
set db [ord::get_db]
set row_cells {}
set blocks {}
foreach cell $cells {
    set master [$db findMaster $cell]
    if {$master eq "NULL"} {
        error "$cell: no MACRO of that name in its LEF"
    }
    if {[$master isBlock]} {
        lappend blocks $cell
    } else {
        lappend row_cells $cell
    }
}

# Write a netlist with each cell once in each orientation, every signal and analog pin on a net of its own
set orients {R0 MY MX R180}
set verilog [open [file join $out pin_access.v] w]
puts $verilog "module pin_access;"
foreach cell [concat $row_cells $blocks] {
    set master [$db findMaster $cell]
    foreach orient $orients {
        set ports {}
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] in {SIGNAL ANALOG}} {
                set net "${cell}_${orient}_[$mterm getName]"
                puts $verilog "  wire $net;"
                lappend ports ".[$mterm getName]($net)"
            }
        }
        puts $verilog "  $cell ${cell}_$orient ([join $ports {, }]);"
    }
}
puts $verilog "endmodule"
close $verilog
read_verilog [file join $out pin_access.v]
link_design pin_access

# Make two rows, the lower one R0 and the upper one flipped, with a margin of whole sites and rows
set site_width 0.48
set row_height 5.04
set gap [expr {2 * $site_width}]
set row_width $gap
foreach cell $row_cells {
    set row_width [expr {$row_width + 2 * ([[$db findMaster $cell] getWidth] / 1000.0 + $gap)}]
}
set row_width [expr {ceil($row_width / $site_width) * $site_width}]
set margin_x [expr {4 * $site_width}]
set margin_y $row_height

# Leave room above the rows for the blocks side by side, a row's height clear of them.
# The core takes in the blocks too, because initialize_floorplan refuses an instance taller than the core.
# Their widths and heights are whole sites and rows, so every block meets the tracks as its LEF was drawn.
set block_gap [expr {4 * $site_width}]
set core_width $row_width
set core_height [expr {2 * $row_height}]
if {$blocks ne ""} {
    set block_width $block_gap
    set block_height 0
    foreach cell $blocks {
        set master [$db findMaster $cell]
        set block_width [expr {$block_width + 4 * ([$master getWidth] / 1000.0 + $block_gap)}]
        set block_height [expr {max($block_height, [$master getHeight] / 1000.0)}]
    }
    set core_width [expr {max($core_width, $block_width)}]
    set core_height [expr {$core_height + $row_height + $block_height}]
}
initialize_floorplan -site GimuxSite \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# Place R0 and MY in the lower row, MX and R180 in the flipped one
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach {row row_orients} {0 {R0 MY} 1 {MX R180}} {
    set x [expr {$margin_x + $gap}]
    set y [expr {$margin_y + $row * $row_height}]
    foreach orient $row_orients {
        foreach cell $row_cells {
            set inst [$block findInst ${cell}_$orient]
            $inst setOrient $orient
            $inst setLocation [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
            $inst setPlacementStatus FIRM
            set x [expr {$x + [[$inst getMaster] getWidth] / double($dbu) + $gap}]
        }
    }
}

# Place each block in all four orientations as a macro above the rows
set x [expr {$margin_x + $block_gap}]
set y [expr {2 * $margin_y + 2 * $row_height}]
foreach cell $blocks {
    foreach orient $orients {
        set inst [$block findInst ${cell}_$orient]
        $inst setOrient $orient
        $inst setLocation [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
        $inst setPlacementStatus FIRM
        set x [expr {$x + [[$inst getMaster] getWidth] / double($dbu) + $block_gap}]
    }
}
check_placement -verbose

# Make the tracks: the technology LEF's, or the given offsets and pitches on Metal1 to Metal5
if {$tracks eq "lef"} {
    make_tracks
} else {
    if {[llength $tracks] != 4} {
        error "GIMUX_TRACKS must be lef or four numbers, not '$tracks'"
    }
    lassign $tracks x_offset x_pitch y_offset y_pitch
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
    }
    make_tracks TopMetal1
    make_tracks TopMetal2
}

# Find the access points and keep them in the database
pin_access -verbose 1
write_db [file join $out pin_access.odb]
puts "pin access: [llength [$block getInsts]] instances of [llength $row_cells] row cells and [llength $blocks] blocks"
