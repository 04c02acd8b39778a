csa, reset and bias start-up from a 10 us supply ramp, then a 10 fc hit at 1 ms
.include benches/detector.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vddi vddi 0 pwl(0 0 10u {vdd})
iref iref 0 10u
rref iref 0 10meg

xbias vdd vddi 0 iref vbp vcp vcn vbn vbs vref irst vbf vbd ormex_bias
xcsa in csa vdd vddi 0 vbp vcp vcn vbn vbf ormex_csa
xrst in csa vg vdd 0 irst vref g3 g2 g1 g0 r2 r1 r0 ormex_reset
xdet in 0 ormex_detector

* shaper network stand-in
cd csa x 10p
xmpz x vg csa vdd sky130_fd_pr__pfet_01v8 w=1675 l=1.2 nf=3350 ad=242.88 as=243.02 pd=2646.5 ps=2648.08
rd x xr 100k
evr xr 0 vref 0 1

* static codes follow the supply
vg3 g3s 0 pwl(0 0 10u {vdd})
rg3 g3s g3 1k
rg2 g2 0 1k
rg1 g1 0 1k
rg0 g0 0 1k
vr1 r1s 0 pwl(0 0 10u {vdd})
vr0 r0s 0 pwl(0 0 10u {vdd})
rr2 r2 0 1k
rr1 r1s r1 1k
rr0 r0s r0 1k

ihit in 0 pwl(0 0 1m 0 1.000005m 0.1818u 1.000055m 0.1818u 1.00006m 0)

.control
set num_threads=1
save vg csa in vref
tran 0.2u 1.2m 0 1u
meas tran vg_end find v(vg) at=0.99m
meas tran csa_end find v(csa) at=0.99m
meas tran vref_end find v(vref) at=0.99m
let evg = abs(v(vg) - vg_end)
let ecsa = abs(v(csa) - csa_end)
let evref = abs(v(vref) - vref_end)
meas tran t_vg when evg=1m cross=last from=10u to=0.99m
meas tran t_csa when ecsa=1m cross=last from=10u to=0.99m
meas tran t_vref when evref=1m cross=last from=10u to=0.99m
meas tran csa_pk max v(csa) from=1m to=1.004m
let vg_settle_us = 1e6*(t_vg - 10u)
let csa_settle_us = 1e6*(t_csa - 10u)
let vref_settle_us = 1e6*(t_vref - 10u)
let step_1ms_mv = 1e3*(csa_pk - csa_end)
echo "vg_settle_us = $&vg_settle_us"
echo "csa_settle_us = $&csa_settle_us"
echo "vref_settle_us = $&vref_settle_us"
echo "csa_step_1ms_mv = $&step_1ms_mv"
.endc
.end
