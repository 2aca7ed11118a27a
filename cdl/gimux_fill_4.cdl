* gimux_fill_4 schematic
.SUBCKT gimux_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
