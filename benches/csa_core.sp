ormex csa_core: loop gain of the drawn csa with the 3 pf pixel, the largest cf and the smallest rd
.include benches/detector.spice
.include ip/ormex_bias.spice
.include ip/ormex_reset.spice
.include ip/ormex_shaper_net.spice
.include ip/ormex_shaper_amp.spice
.include ip/ormex_inj.spice
.param gcode=15 rcode=3 pcode=0

vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
giref iref 0 vdd 0 {10u/vdd}
rref iref 0 10meg

* static codes through 1 kohm: the largest cf, the peaking code with the smallest rd
eg3 g3s 0 vdd 0 {floor(gcode/8)-2*floor(gcode/16)}
eg2 g2s 0 vdd 0 {floor(gcode/4)-2*floor(gcode/8)}
eg1 g1s 0 vdd 0 {floor(gcode/2)-2*floor(gcode/4)}
eg0 g0s 0 vdd 0 {gcode-2*floor(gcode/2)}
er2 r2s 0 vdd 0 {floor(rcode/4)-2*floor(rcode/8)}
er1 r1s 0 vdd 0 {floor(rcode/2)-2*floor(rcode/4)}
er0 r0s 0 vdd 0 {rcode-2*floor(rcode/2)}
rg3 g3s g3 1k
rg2 g2s g2 1k
rg1 g1s g1 1k
rg0 g0s g0 1k
rr2 r2s r2 1k
rr1 r1s r1 1k
rr0 r0s r0 1k

* peaking select pins p1 p0 for the shaper network
ep1 p1s 0 vdd 0 {floor(pcode/2)-2*floor(pcode/4)}
ep0 p0s 0 vdd 0 {pcode-2*floor(pcode/2)}
rp1 p1s p1 1k
rp0 p0s p0 1k

xbias vdd vddi 0 iref vbp vcp vcn vbn vbs vref irst vbf vbd ormex_bias
xcsa in csa_drv vdd vddi 0 vbp vcp vcn vbn vbf ormex_csa
xreset in csa vg vdd 0 irst vref g3 g2 g1 g0 r2 r1 r0 ormex_reset
xnet csa vg inn out vdd 0 p1 p0 ormex_shaper_net
xamp vref inn out vdd 0 vbs ormex_shaper_amp
cload out 0 1p
xdet in 0 ormex_detector

* the injector idle on in: plate held at vinj_hi, tp and inj_en low
vhi his 0 1.2
rhi his vinj_hi 1k
xinj in 0 0 vinj_hi vinj_hi vdd 0 ormex_inj

* loop probe at the csa pin
vprobe csa csa_drv dc 0 ac 1
iprobe 0 csa_drv dc 0 ac 0

.control
set num_threads=1
save csa_drv i(vprobe)
ac dec 20 1 10g
wrdata loop_vrun.txt v(csa_drv) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 10g
wrdata loop_irun.txt v(csa_drv) i(vprobe)
.endc
.end
