* gimux_mux2_1 schematic
.SUBCKT gimux_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MN0 SB S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 SB S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* inverting mux core
MN1 N1 SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 NET6 A0 N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 NET6 A1 N3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 N3 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 P4 S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 NET6 A0 P4 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 NET6 A1 P5 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP4 P5 SB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* output inverter
MN5 X NET6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP5 X NET6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
