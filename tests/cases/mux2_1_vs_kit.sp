* Probe: A0 to X delay of the extracted gimux_mux2_1 beside the kit's sg13g2_mux2_1 schematic,
* tt, 1.2 V, 25 C, S = A1 = 0, 40 ps input ramps, 5 fF on each output.
* Not part of CI. Run from the project's root after `make check`:
*   ngspice -b tests/cases/mux2_1_vs_kit.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/signoff/gimux/netlists/gimux_mux2_1.spice
.temp 25
.options threads=1

vdd vdd 0 1.2
vss vss 0 0
va0 a0 0 pwl(0 0 1n 0 1.04n 1.2 3n 1.2 3.04n 0)
xours a0 vss vss x_ours vdd vss gimux_mux2_1
xkit x_kit a0 vss vss vdd vss sg13g2_mux2_1
cours x_ours 0 5f
ckit x_kit 0 5f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
tran 1p 5n
meas tran ours_rise trig v(a0) val=0.6 rise=1 targ v(x_ours) val=0.6 rise=1
meas tran ours_fall trig v(a0) val=0.6 fall=1 targ v(x_ours) val=0.6 fall=1
meas tran kit_rise trig v(a0) val=0.6 rise=1 targ v(x_kit) val=0.6 rise=1
meas tran kit_fall trig v(a0) val=0.6 fall=1 targ v(x_kit) val=0.6 fall=1
.endc
.end
