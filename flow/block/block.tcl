# gimux block place and route

# Find the scripts and the project
set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $flow_dir]]

# Pick the tracks and the output folder
# The block is signed off on the template's own tracks. A second run on the
# technology LEF's tracks shows that the cells route on the kit's grid too,
# so it stops after writing its database and is not extracted or timed.
set tracks template
if {[info exists ::env(BLOCK_TRACKS)]} {
    set tracks $::env(BLOCK_TRACKS)
}
if {$tracks eq "template"} {
    set out [file join $root build block]
    set steps {read floorplan tracks taps pins power place fill route write extract timing}
} elseif {$tracks eq "lef"} {
    set out [file join $root build block_lef]
    set steps {read floorplan tracks taps pins power place fill route write}
} else {
    error "BLOCK_TRACKS is $tracks, not template or lef"
}
file mkdir $out

# Run each step in order and time it
foreach step $steps {
    set start [clock milliseconds]
    puts "== block $step"
    source [file join $flow_dir $step.tcl]
    puts [format "block %s: %.1f s" $step [expr {([clock milliseconds] - $start) / 1000.0}]]
}
