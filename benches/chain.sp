ormex chain: 10 fC hit, then two 10 fC self-test pulses the 1 ms minimum tp low time apart
.include ip/ormex_channel.spice
.include benches/detector.spice
.param gcode=8 rcode=3 pcode=1 inj_enable=1 vinj_lo_v=1.041
.include benches/fixture.spice

vdd vdd 0 {vdd}
vddi vddi 0 {vdd}

* 10 fC hit at 2 us: 50 ns with 5 ns edges
ihit in 0 pwl(0 0 2u 0 2.005u 181.8n 2.055u 181.8n 2.06u 0)

* self-test: tp high for 50 us at 22 us, again after the 1 ms minimum low time
vtp tps 0 pwl(0 0 22u 0 22.002u {vdd} 72u {vdd} 72.002u 0 1.072m 0 1.07202m {vdd})

.control
set num_threads=1
tran 10n 1.085m 0 50n
wrdata chain.dat v(out)
.endc
.end
