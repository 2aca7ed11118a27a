# Block timing at tt and ss

read_sdc $flow_dir/gimux_block.sdc
set corners {tt ss}

# Refuse to time nets that carry no extracted parasitics
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
if {![regexp -line {^Found 0 unannotated drivers\.$} $annotation]
        || ![regexp -line {^Found 0 partially unannotated drivers\.$} $annotation]} {
    error "the block's nets are not all annotated with parasitics:\n$annotation"
}
foreach corner $corners {
    file delete $out/timing_$corner.rpt
}

# Report the worst path that the arguments select, and return its delay from start to end
proc time_path {out corner name arguments} {
    set ends [find_timing_paths -path_delay max -corner $corner {*}$arguments]
    if {[llength $ends] == 0} {
        error "no $name path at $corner"
    }
    set points [get_property [lindex $ends 0] points]
    set first [lindex $points 0]
    set last [lindex $points end]
    set delay [expr {[get_property $last arrival] - [get_property $first arrival]}]
    set line [format "timing %s %s: %.4f ns from %s to %s" $corner $name $delay \
        [get_full_name [get_property $first pin]] [get_full_name [get_property $last pin]]]

    # Write the full path after reading its points, which the report invalidates
    set report $out/timing_$corner.rpt
    set channel [open $report a]
    puts $channel "== $name"
    close $channel
    report_checks -path_delay max -corner $corner -fields {slew cap input_pins} -digits 4 {*}$arguments >> $report
    return $line
}

# Time the block from its inputs to its outputs, and from the bus enables through the bus
foreach corner $corners {
    set figures($corner) [list \
        [time_path $out $corner worst [list -from [all_inputs] -to [all_outputs]]] \
        [time_path $out $corner bus [list -from [get_ports {oe_data oe_sel}] -to [get_ports bus_out]]]]
}

# Time each ring once round, from stage 0's output to its input
# An internal start point cuts every path through it, so the rings are timed
# after the block's own paths. OpenSTA warns that these pins are no start or
# end points (STA-1554, STA-1551) and then takes them as internal ones.
set rings {ring_sel {sel_0/X sel_0/S} ring_data {data_0/X data_0/A0}}
foreach {name ends} $rings {
    lassign $ends from to
    set_max_delay 10.0 -from [get_pins $from] -to [get_pins $to]
}
foreach corner $corners {
    foreach {name ends} $rings {
        lassign $ends from to
        lappend figures($corner) [time_path $out $corner $name [list -from [get_pins $from] -to [get_pins $to]]]
    }
}

# Add the figures to the summary and print them
set lines {}
foreach corner $corners {
    lappend lines {*}$figures($corner)
}
set summary [open $out/summary.txt a]
puts $summary [join $lines \n]
close $summary
puts [join $lines \n]
