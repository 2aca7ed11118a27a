* gimux_cml_bias schematic
* Written by src/gimux/mcml/schematic.py from src/gimux/mcml/sizing.toml (make mcml).
* Edit the sizing or the template, never this file.
.SUBCKT gimux_cml_bias IB VBN VDD VSS
*.PININFO IB:I VBN:O VDD:B VSS:B
* reference device, the tail's finger repeated fewer times
MN0 IB IB VSS VSS sg13_lv_nmos w=8u l=1u ng=2
* filter between the reference and the tails
XR0 IB VBN VSS rppd w=0.5u l=5u
MN1 VSS VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=2
.ENDS
