* gimux_tbuf_8 schematic
.SUBCKT gimux_tbuf_8 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
* enable inverter
MN0 ENB EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 ENB EN VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
* NAND2 to the output PMOS gates
MN1 PG A N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 N1 EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 PG A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
MP2 PG EN VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
* NOR2 to the output NMOS gates
MN3 NG A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 NG ENB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP3 P1 A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
MP4 NG ENB P1 VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
* output stage, eight fingers each
MN_OUT0 Z NG VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_OUT1 Z NG VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_OUT2 Z NG VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_OUT3 Z NG VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_OUT4 Z NG VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_OUT5 Z NG VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_OUT6 Z NG VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_OUT7 Z NG VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP_OUT0 Z PG VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
MP_OUT1 Z PG VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
MP_OUT2 Z PG VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
MP_OUT3 Z PG VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
MP_OUT4 Z PG VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
MP_OUT5 Z PG VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
MP_OUT6 Z PG VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
MP_OUT7 Z PG VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ENDS
