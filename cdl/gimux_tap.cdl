* gimux_tap schematic
.SUBCKT gimux_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
