* netlist that holds neither MCML cell
.subckt gimux_cml_other A Y VDD VSS
r0 A Y 1k
.ends
