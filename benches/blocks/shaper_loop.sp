shaper amplifier loop gain
* tian's probe at the amplifier output: one run with the series voltage, one with the shunt current

.param vrefdc = {1.25 + 1.4*(vdd - 1.8)}
vdd vdd 0 {vdd}
vddi vddi 0 {vdd}

* bias stand-ins
ibs 0 vbs 5u
xmbs vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vref vref 0 {vrefdc}

* csa held quiet above vref, mf stand-in sets vg
vcsa csa vref 0.12
xmf csa vg vg vdd sky130_fd_pr__pfet_01v8 w=29 l=1.2 nf=58 ad=4.205 as=4.35 pd=45.82 ps=47.4
ileak vg 0 1n

* peaking code, each pin through 1 kohm
.param pcode=1
vp1 p1s 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vp0 p0s 0 {vdd*(pcode-2*floor(pcode/2))}
rp1 p1s p1 1k
rp0 p0s p0 1k

xnet csa vg inn out vdd 0 p1 p0 ormex_shaper_net
xamp vref inn amp vdd 0 vbs ormex_shaper_amp
vprobe amp out dc 0 ac 0
iprobe 0 out dc 0 ac 0
cload out 0 1p

.control
set num_threads=1
save out inn vdd#branch vprobe#branch @m.xamp.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xamp.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]
op
let out_dc = v(out)
let inn_dc = v(inn)
let iamp = -i(vdd)
let gm1 = @m.xamp.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm5 = @m.xamp.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]
print out_dc inn_dc iamp gm1 gm5

alter vprobe acmag=1
ac dec 20 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 100 1g
let vx1 = ac1.v(out)
let iv2 = ac2.i(vprobe)
let tv = -(vx1 + 1)/vx1
let ti = -iv2/(iv2 + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 cross=last
meas ac phc find tph when tdb=0 cross=last
meas ac t0 find tdb at=100
let pm = 180 + phc
let fc_mhz = fc/1e6
echo "shaper_pm_deg = $&pm"
echo "shaper_fc_mhz = $&fc_mhz"
echo "shaper_t0_db = $&t0"
.endc
.end
