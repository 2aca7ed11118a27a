# gimux block place and route

# Find the scripts, the project and the output folder
set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $flow_dir]]
set out [file join $root build block]
file mkdir $out

# Run each step in order and time it
foreach step {read floorplan tracks taps pins power place fill route write} {
    set start [clock milliseconds]
    puts "== block $step"
    source [file join $flow_dir $step.tcl]
    puts [format "block %s: %.1f s" $step [expr {([clock milliseconds] - $start) / 1000.0}]]
}
