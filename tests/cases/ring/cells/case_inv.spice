* case_inv, written by hand for the routing capacitance test
.subckt case_inv A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 A VSS 5e-16
Cw1 A VDD 2.5e-16
Cw2 A Y 1.5e-16
Cw3 Y VSS 3e-16
Cw4 Y VDD 3.5e-16
.ends case_inv
