# Antenna check of a routed block

# Read the routed database that the caller names in db
if {![info exists db] || ![info exists report]} {
    error "set db and report before sourcing check.tcl"
}
read_db $db

# Check every net and write the report of clean nets too
check_antennas -verbose -report_file $report

# Count the inputs on signal nets whose pin carries a gate area
set inputs 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial]} {
        continue
    }
    foreach iterm [$net getITerms] {
        set mterm [$iterm getMTerm]
        if {[$mterm getIoType] eq "INPUT" && [$mterm hasDefaultAntennaModel]} {
            incr inputs
        }
    }
}
puts "antenna inputs with gate area: $inputs"
puts "antenna check done"
