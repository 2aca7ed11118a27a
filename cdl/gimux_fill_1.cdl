* gimux_fill_1 schematic
.SUBCKT gimux_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
