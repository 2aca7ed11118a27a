* gimux_mux2_1 ports as in build/extracted/gimux_mux2_1.spice, split onto a continuation line
.subckt gimux_mux2_1 A0 A1 S
+ X VDD VSS
.ends gimux_mux2_1
