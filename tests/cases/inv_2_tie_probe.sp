* Probe: extracted gimux_inv_2 beside the kit's sg13g2_inv_2 schematic, and gimux_tie levels,
* tt, 1.2 V, 25 C, 40 ps input ramps, 20 fF on each inverter output, 10 uA on one tie's outputs.
* Not part of CI. Run from the project's root after `signoff extract` of both cells:
*   ngspice -b tests/cases/inv_2_tie_probe.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/extracted/gimux_inv_2.spice
.include build/extracted/gimux_tie.spice
.temp 25
.options threads=1

vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 1n 0 1.04n 1.2 3n 1.2 3.04n 0)
xours a y_ours vdd vss gimux_inv_2
xkit y_kit a vdd vss sg13g2_inv_2
cours y_ours 0 20f
ckit y_kit 0 20f

* a tie on its own supply, one loaded, one whose supply ramps up in 1 ns
vtie vtie 0 1.2
vramp vramp 0 pwl(0 0 1n 1.2)
xtie hi lo vtie vss gimux_tie
xloaded hi_loaded lo_loaded vdd vss gimux_tie
iloaded_hi hi_loaded 0 10u
iloaded_lo vdd lo_loaded 10u
xramp hi_ramp lo_ramp vramp vss gimux_tie

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
op
print v(hi) v(lo) v(xtie.nl) v(xtie.ph) v(hi_loaded) v(lo_loaded) i(vtie)
tran 1p 5n
meas tran ours_fall trig v(a) val=0.6 rise=1 targ v(y_ours) val=0.6 fall=1
meas tran ours_rise trig v(a) val=0.6 fall=1 targ v(y_ours) val=0.6 rise=1
meas tran kit_fall trig v(a) val=0.6 rise=1 targ v(y_kit) val=0.6 fall=1
meas tran kit_rise trig v(a) val=0.6 fall=1 targ v(y_kit) val=0.6 rise=1
meas tran ours_fall_slew trig v(y_ours) val=0.96 fall=1 targ v(y_ours) val=0.24 fall=1
meas tran ours_rise_slew trig v(y_ours) val=0.24 rise=1 targ v(y_ours) val=0.96 rise=1
meas tran hi_ramp_5ns find v(hi_ramp) at=5n
meas tran lo_ramp_5ns find v(lo_ramp) at=5n
.endc
.end
