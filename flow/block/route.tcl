# Global and detailed routing

# Keep Metal1 for the cells' own wiring and pins
set_routing_layers -signal Metal2-Metal5
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt -verbose 1

# Stop on any violation that the detailed router leaves
set violations [detailed_route_num_drvs]
puts "routing violations: $violations"
if {$violations > 0} {
    error "detailed routing left $violations violations, listed in $out/route_drc.rpt"
}
