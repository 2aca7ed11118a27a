# Power grid: Metal1 rails under the cells' own rails, Metal4 straps

# Join the supply pins
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Draw rails, straps and the via stacks between them
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 14.4 -offset 4.8
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen
