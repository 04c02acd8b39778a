ormex startup: a 20 fC hit 1 ms after a 10 us supply ramp, then the same hit from the operating point
.include ip/ormex_channel.spice
.include benches/detector.spice
.param gcode=8 rcode=3 pcode=1 inj_enable=0 vinj_lo_v=1.2
.param ramp=10u
.include benches/fixture.spice

* supply from 0 V; the codes and the reference current follow it
vsup vdd vramp {vdd}
vsupi vddi vramp {vdd}
vramp vramp 0 pwl(0 {-vdd} {ramp} 0)
vtp tps 0 0
ihit in 0 pwl(0 0 1.01m 0 1.010005m 363.6n 1.010055m 363.6n 1.01006m 0)

.control
set num_threads=1
tran 10n 1.03m 0 20n
let vsd = v(xch.csa) - v(in)
wrdata startup_ramp.dat v(out) vsd

* the reference starts from the operating point at full supply
alter @vramp[pwl] = [ 0 0 1 0 ]
tran 10n 1.03m 0 20n
let vsd = v(xch.csa) - v(in)
wrdata startup_op.dat v(out) vsd
.endc
.end
