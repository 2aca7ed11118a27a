# gimux block constraints

# Time port to port against a virtual clock, because the block has no clock.
# The period only sets the slack that the reports print.
create_clock -name virtual -period 2.0
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

# Drive and load the ports at the third input slew and third load of the
# Liberty's 7 by 7 template, the point at which the Verilog models and the
# datasheets give their delays. Both lie well inside the tables' ranges
# (0.0186 to 2.5074 ns, 0.001 to 0.3 pF) at every corner, so no port arc
# is extrapolated.
set_input_transition 0.174 [all_inputs]
set_load 0.039 [all_outputs]

# Break each ring at stage 0's arc into its loop, so the timer keeps to the
# same break instead of choosing its own
set_disable_timing -from S -to X [get_cells sel_0]
set_disable_timing -from A0 -to X [get_cells data_0]
