injector block bench
.include ip/ormex_inj.spice

vdd vdd 0 {vdd}
vhi his 0 1.2
rhi his vinj_hi 1k
vlo los 0 0.882
rlo los vinj_lo 1k
ven ens 0 {vdd}
ren ens inj_en 1k
vtp tps 0 pwl(0 0 20u 0 20.002u {vdd} 70u {vdd} 70.002u 0)
rtp tps tp 1k

* virtual ground stand-in for the csa input
vin in 0 1.25
xinj in tp inj_en vinj_hi vinj_lo vdd 0 ormex_inj

* the return is judged to 0.1 % of a 316 mV step, below the default tolerance
.options reltol=1e-5

.control
set num_threads=1

* operating point of every node: the plate, cm, mid and the chains at vinj_hi, sw at vdd
* op_spread_mv is the largest offset from vinj_hi, the switches' leakage through the chains
op
let hi = v(vinj_hi)
let nodes = vector(27)
let spread = 0
foreach node plate cm mid a1 a2 a3 a4 a5 a6 a7 a8 a9 b1 b2
  let value = v(xinj.$node)
  echo "op_$node = $&value"
  let off = abs(value - hi)
  if off > spread
    let spread = off
  end
end
let value = v(xinj.sw)
echo "op_sw = $&value"
let value = v(xinj.nx)
echo "op_nx = $&value"
let value = v(xinj.swb)
echo "op_swb = $&value"
let op_spread_mv = 1e3 * spread
echo "op_spread_mv = $&op_spread_mv"

* 20 fC, the kick of the switch as tp falls at 70 us, and the return to 0.1 % and 1 % of the step
tran 10n 1.6m 0 1u
let q = integ(-i(vin))
meas tran qstep find q at=21u
meas tran qheld find q at=69u
meas tran qend find q at=1.6m
meas tran rest find v(xinj.plate) at=19u
meas tran step find v(xinj.plate) at=69u
meas tran kicked find v(xinj.plate) at=70.3u
let dv = v(xinj.plate) - rest
let level = 1e-3 * (step - rest)
meas tran tret when dv=level rise=1 td=71u
let level1 = 1e-2 * (step - rest)
meas tran tret1 when dv=level1 rise=1 td=71u
let inj_q_fc = 1e15 * qstep
let inj_settle_pct = 100 * (qheld / qstep - 1)
let return_q_fc = 1e15 * (qend - qheld)
let fall_kick_fc = 1e15 * 62.9f * (kicked - step)
let return_ms = 1e3 * (tret - 70u)
let return_1pct_ms = 1e3 * (tret1 - 70u)
echo "inj_q_fc = $&inj_q_fc"
echo "inj_settle_pct = $&inj_settle_pct"
echo "return_q_fc = $&return_q_fc"
echo "fall_kick_fc = $&fall_kick_fc"
echo "return_1pct_ms = $&return_1pct_ms"
echo "return_ms = $&return_ms"
wrdata inj.dat v(xinj.plate) v(xinj.sw) q v(xinj.mid) v(vinj_lo) v(vinj_hi)
.endc
.end
