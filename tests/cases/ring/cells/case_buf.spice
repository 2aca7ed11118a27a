* case_buf, written by hand for the routing capacitance test
.subckt case_buf A Y VDD VSS
X0 mid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 mid A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Y mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Y mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 A VSS 3e-16
Cw1 A Y 1e-16
Cw2 Y VDD 4e-16
Cw3 Y VSS 2e-16
Cw4 A VDD 2e-16
Cw5 mid VSS 5e-16
.ends case_buf
