* gimux_fill_2 schematic
.SUBCKT gimux_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
