csa loop gain at gain code 15 with the 3 pf pixel and the shaper's rd load
.include benches/detector.spice

vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
iref iref 0 10u
rref iref 0 10meg

xbias vdd vddi 0 iref vbp vcp vcn vbn vbs vref irst vbf vbd ormex_bias
xcsa in csa vdd vddi 0 vbp vcp vcn vbn vbf ormex_csa
xrst in fb vg vdd 0 irst vref g3 g2 g1 g0 r2 r1 r0 ormex_reset
xdet in 0 ormex_detector

* shaper network stand-in on the csa output
cd csa x 10p
xmpz x vg csa vdd sky130_fd_pr__pfet_01v8 w=1675 l=1.2 nf=3350 ad=242.88 as=243.02 pd=2646.5 ps=2648.08
rd x xr 100k
evr xr 0 vref 0 1

* loop probe between the csa output and the feedback network
vinj fb csa dc 0 ac 1
iinj 0 csa dc 0 ac 0

vg3 g3s 0 {vdd}
vg2 g2s 0 {vdd}
vg1 g1s 0 {vdd}
vg0 g0s 0 {vdd}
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

.control
set num_threads=1
save csa fb i(vinj)
op
ac dec 20 1k 1g
let tv = -v(csa)/v(fb)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 1g
let ib = -i(vinj)
let ti = (1 - ib)/ib
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let tdb = db(t)
meas ac t_lf_db find tdb at=10k
meas ac f_cross when tmag=1 fall=1
meas ac ph_cross find tph when tmag=1 fall=1
let pm_deg = 180 + ph_cross
let f_cross_mhz = f_cross/1e6
echo "loop_gain_10k_db = $&t_lf_db"
echo "crossover_mhz = $&f_cross_mhz"
echo "csa_pm_deg = $&pm_deg"
.endc
.end
