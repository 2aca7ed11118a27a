* gimux_cml_mux2 schematic
* Written by src/gimux/mcml/schematic.py from src/gimux/mcml/sizing.toml (make mcml).
* Edit the sizing or the template, never this file.
.SUBCKT gimux_cml_mux2 A0 A0_N A1 A1_N S S_N Y Y_N VBN VDD VSS
*.PININFO A0:I A0_N:I A1:I A1_N:I S:I S_N:I Y:O Y_N:O VBN:I VDD:B VSS:B
* matched rppd loads
XR0 VDD Y VSS rppd w=1u l=8.01u
XR1 VDD Y_N VSS rppd w=1u l=8.01u
* data pair of A0, selected by S_N
MN0 Y_N A0 N0 VSS sg13_lv_nmos w=8u l=0.13u ng=2
MN1 Y A0_N N0 VSS sg13_lv_nmos w=8u l=0.13u ng=2
* data pair of A1, selected by S
MN2 Y_N A1 N1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
MN3 Y A1_N N1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
* select pair
MN4 N0 S_N T VSS sg13_lv_nmos w=24u l=0.13u ng=6
MN5 N1 S T VSS sg13_lv_nmos w=24u l=0.13u ng=6
* tail, mirrored from gimux_cml_bias
MN6 T VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=6
.ENDS
