* ring_case, a flat netlist written by hand for the routing capacitance test
* n0: case_buf Y 0.7 fF and case_inv A 0.9 fF of the cells' own, 1.2 fF of route to VSS and 0.3 fF of route to n1
* n1: case_inv Y 0.8 fF and case_buf A 0.6 fF of the cells' own, 0.8 fF of route to VSS and the 0.3 fF to n0
.subckt ring_case VDD VSS
X0 u0_mid n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 u0_mid n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 n0 u0_mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 n0 u0_mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X4 n1 n0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X5 n1 n0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 n1 VSS 3e-16
Cw1 n1 n0 1e-16
Cw2 n0 VDD 4e-16
Cw3 n0 VSS 2e-16
Cw4 n1 VDD 2e-16
Cw5 u0_mid VSS 5e-16
Cw6 n0 VSS 5e-16
Cw7 n0 VDD 2.5e-16
Cw8 n0 n1 1.5e-16
Cw9 n1 VSS 3e-16
Cw10 n1 VDD 3.5e-16
Cw11 n0 VSS 1.2f
Cw12 n0
+ n1 3e-16
Cw13 VSS n1 8e-16
.ends ring_case
