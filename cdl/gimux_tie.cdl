* gimux_tie schematic
.SUBCKT gimux_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
* diode NMOS holds NL low, which turns on the HI PMOS
MN0 NL NL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 HI NL VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* diode PMOS holds PH high, which turns on the LO NMOS
MP1 PH PH VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 LO PH VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
