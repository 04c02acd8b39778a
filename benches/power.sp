ormex power: mean current of every supply pin over an idle window
.include ip/ormex_channel.spice
.include benches/detector.spice
.param gcode=8 rcode=3 pcode=1 inj_enable=0 vinj_lo_v=1.2
.include benches/fixture.spice

vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
vtp tps 0 0

.control
set num_threads=1
tran 10n 40u 0 100n
meas tran idd avg i(vdd) from=20u to=40u
meas tran iddi avg i(vddi) from=20u to=40u
meas tran iddd avg i(evddd) from=20u to=40u
meas tran vsupply avg v(vdd) from=20u to=40u
meas tran vsupplyi avg v(vddi) from=20u to=40u
* every supply pin of the channel; vddd (the fixture's evddd, at vdd) also feeds hit's standard-cell load
let power = -1e3 * (idd * vsupply + iddi * vsupplyi + iddd * vsupply)
echo "power_mw = $&power"
.endc
.end
