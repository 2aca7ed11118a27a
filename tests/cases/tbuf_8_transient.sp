* Probe: extracted gimux_tbuf_8 at tt, 1.2 V, 25 C, loads of 0.5, 0.54 and 0.33 pF.
* Ramps take 0.29 ns from rail to rail, which is the kit's 0.174 ns slew between 20% and 80%.
* Not part of CI. Run from the project's root once `signoff extract CONFIG gimux_tbuf_8`, with a
* configuration that lists the cell, has written build/extracted/gimux_tbuf_8.spice:
*   OMP_NUM_THREADS=1 ngspice -b tests/cases/tbuf_8_transient.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/gimux_tbuf_8.spice
.temp 25
.options threads=1

vdd vdd 0 1.2
vss vss 0 0

* A toggles while enabled (1 to 7 ns), then again while disabled with Z held low
* (8 ns) and high (15 ns); EN enables onto a held low (11 ns) and a held high (18 ns).
va a 0 pwl(0 0 1n 0 1.29n 1.2 4n 1.2 4.29n 0 8n 0 8.29n 1.2 15n 1.2 15.29n 0)
ven en 0 pwl(0 1.2 7n 1.2 7.29n 0 11n 0 11.29n 1.2 14n 1.2 14.29n 0 18n 0 18.29n 1.2)
xdut a en z vdd vss gimux_tbuf_8
cload z 0 0.5p

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
foreach load 0.5p 0.54p 0.33p
  alter cload $load
  tran 2p 21n
  echo load $load
  meas tran a_z_rise trig v(a) val=0.6 rise=1 targ v(z) val=0.6 rise=1
  meas tran a_z_fall trig v(a) val=0.6 fall=1 targ v(z) val=0.6 fall=1
  meas tran z_rise_slew trig v(z) val=0.24 rise=1 targ v(z) val=0.96 rise=1
  meas tran z_fall_slew trig v(z) val=0.96 fall=1 targ v(z) val=0.24 fall=1
  meas tran held_low find v(z) at=10.9n
  meas tran held_high find v(z) at=17.9n
  meas tran en_z_rise trig v(en) val=0.6 rise=1 targ v(z) val=0.6 rise=2
  meas tran en_z_fall trig v(en) val=0.6 rise=2 targ v(z) val=0.6 fall=2
  meas tran z_end find v(z) at=20.9n
  destroy all
end
.endc
.end
