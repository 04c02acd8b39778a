csa with its reset and bias at gain code 8, reset code 3: 10 fc hit at 2 us, 20 fc at 40 us
.include benches/detector.spice

vddc vddc 0 {vdd}
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
vdd vdd 0 {vdd}
vddic vddic 0 {vdd}
vddib vddib 0 {vdd}
iref iref 0 10u
rref iref 0 10meg

xbias vddb vddib 0 iref vbp vcp vcn vbn vbs vref irst vbf vbd ormex_bias
xcsa in csa vddc vddic 0 vbp vcp vcn vbn vbf ormex_csa
xrst in csa vg vddr 0 irst vref g3 g2 g1 g0 r2 r1 r0 ormex_reset
xdet in 0 ormex_detector

* shaper network stand-in: cd, mpz and rd to a copy of vref
cd csa x 10p
xmpz x vg csa vdd sky130_fd_pr__pfet_01v8 w=1675 l=1.2 nf=3350 ad=242.88 as=243.02 pd=2646.5 ps=2648.08
rd x xr 100k
evr xr 0 vref 0 1

* static codes through 1 kohm
vg3 g3s 0 {vdd}
vg2 g2s 0 0
vg1 g1s 0 0
vg0 g0s 0 0
rg3 g3s g3 1k
rg2 g2s g2 1k
rg1 g1s g1 1k
rg0 g0s g0 1k
vr2 r2s 0 0
vr1 r1s 0 {vdd}
vr0 r0s 0 {vdd}
rr2 r2s r2 1k
rr1 r1s r1 1k
rr0 r0s r0 1k

* hits: charge drawn out of in, 50 ns with 5 ns edges
ihit in 0 pwl(0 0 2u 0 2.005u 0.1818u 2.055u 0.1818u 2.06u 0 40u 0 40.005u 0.3636u 40.055u 0.3636u 40.06u 0)

.control
set num_threads=1
save vdd in csa vg vref x xcsa.fold xcsa.core xcsa.fg xcsa.shift xrst.vrep i(vddc) i(vddic) i(vddr) i(vddb) i(vddib) @m.xcsa.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
op
let vdsat8 = @m.xcsa.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm1_ms = 1e3*@m.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let id1_ua = -1e6*@m.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let fold_v = v(xcsa.fold)
let core_v = v(xcsa.core)
let level_shift_v = v(csa) - v(xcsa.core)
let fg_v = v(xcsa.fg)
let irst_na = 1e9*@m.xrst.xmi.msky130_fd_pr__nfet_01v8[id]
let vrep_v = v(xrst.vrep)
echo "vdsat_follower_source = $&vdsat8"
echo "gm_input_ms = $&gm1_ms"
echo "id_input_ua = $&id1_ua"
echo "fold_v = $&fold_v"
echo "core_v = $&core_v"
echo "level_shift_v = $&level_shift_v"
echo "fg_v = $&fg_v"
echo "irst_na = $&irst_na"
echo "vrep_v = $&vrep_v"
set vdsat8 = "$&vdsat8"

tran 5n 70u
meas tran in_v find v(in) at=1.9u
meas tran csa_v find v(csa) at=1.9u
meas tran vg_v find v(vg) at=1.9u
meas tran vref_v find v(vref) at=1.9u
meas tran csa_pk max v(csa) from=2u to=6u
meas tran csa_pk20 max v(csa) from=40u to=44u
meas tran csa_base20 find v(csa) at=39.9u
let icsa_all = i(vddc) + i(vddic)
meas tran icsa avg icsa_all from=0.5u to=1.9u
meas tran irst avg i(vddr) from=0.5u to=1.9u
let ibias_all = i(vddb) + i(vddib)
meas tran ibias avg ibias_all from=0.5u to=1.9u
let vdd = v(vdd)[0]
let dv = v(csa) - csa_v
meas tran t1 when dv=10m fall=1 from=2.1u
meas tran t2 when dv=3.679m fall=1 from=2.1u

let vsd_mf_mv = 1e3*(csa_v - in_v)
let step_mv = 1e3*(csa_pk - csa_v)
let step_err_pct = 100*(step_mv/66.5 - 1)
let tau_f_us = 1e6*(t2 - t1)
let icsa_ua = -1e6*icsa
let ireset_ua = -1e6*irst
let ibias_ua = -1e6*ibias
let step20_mv = 1e3*(csa_pk20 - csa_base20)
let margin20_mv = 1e3*(vdd - $vdsat8 - csa_pk20)
echo "in_v = $&in_v"
echo "csa_v = $&csa_v"
echo "vg_v = $&vg_v"
echo "vref_v = $&vref_v"
echo "vsd_mf_mv = $&vsd_mf_mv"
echo "csa_step_mv = $&step_mv"
echo "csa_step_err_pct = $&step_err_pct"
echo "tau_f_us = $&tau_f_us"
echo "i_csa_ua = $&icsa_ua"
echo "i_reset_ua = $&ireset_ua"
echo "i_bias_ua = $&ibias_ua"
echo "csa_step20_mv = $&step20_mv"
echo "follower_margin20_mv = $&margin20_mv"
.endc
.end
