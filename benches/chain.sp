ormex chain: 10 fC hit, then two 10 fC self-test pulses 6 ms apart
.include ip/ormex_channel.spice
.include benches/detector.spice
.param gcode=8 rcode=3 pcode=1 inj_enable=1 vinj_lo_v=0.707
.include benches/fixture.spice

vdd vdd 0 {vdd}
vddi vddi 0 {vdd}

* 10 fC hit at 2 us: 50 ns with 5 ns edges
ihit in 0 pwl(0 0 2u 0 2.005u 181.8n 2.055u 181.8n 2.06u 0)

* self-test: tp high for 50 us at 22 us, again after the 6 ms minimum low time
vtp tps 0 pwl(0 0 22u 0 22.002u {vdd} 72u {vdd} 72.002u 0 6.072m 0 6.07202m {vdd} 6.122m {vdd} 6.12202m 0)

.control
set num_threads=1
tran 10n 6.09m 0 50n
wrdata chain.dat v(out)
.endc
.end
