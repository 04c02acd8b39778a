ormex stability: loop gains of the CSA, the shaper amplifier, the vg buffer and the vsd loop by two-injection probes
.include benches/detector.spice
.param gcode=15 rcode=3 pcode=0 ileak=1n

vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
giref iref 0 vdd 0 {10u/vdd}
rref iref 0 10meg

* largest cf, the csa loop's lowest feedback factor, and smallest rd, the follower's heaviest load
eg3 g3s 0 vdd 0 {floor(gcode/8)-2*floor(gcode/16)}
eg2 g2s 0 vdd 0 {floor(gcode/4)-2*floor(gcode/8)}
eg1 g1s 0 vdd 0 {floor(gcode/2)-2*floor(gcode/4)}
eg0 g0s 0 vdd 0 {gcode-2*floor(gcode/2)}
er2 r2s 0 vdd 0 {floor(rcode/4)-2*floor(rcode/8)}
er1 r1s 0 vdd 0 {floor(rcode/2)-2*floor(rcode/4)}
er0 r0s 0 vdd 0 {rcode-2*floor(rcode/2)}
ep1 p1s 0 vdd 0 {floor(pcode/2)-2*floor(pcode/4)}
ep0 p0s 0 vdd 0 {pcode-2*floor(pcode/2)}
rg3 g3s g3 1k
rg2 g2s g2 1k
rg1 g1s g1 1k
rg0 g0s g0 1k
rr2 r2s r2 1k
rr1 r1s r1 1k
rr0 r0s r0 1k
rp1 p1s p1 1k
rp0 p0s p0 1k

* the channel's own loops, each cut by a probe
xbias vdd vddi 0 iref vbp vcp vcn vbn vbs vref irst vbf vbd ormex_bias
xcsa in csa_drv vdd vddi 0 vbp vcp vcn vbn vbf ormex_csa
vcsa csa csa_drv dc 0 ac 0
icsa 0 csa_drv dc 0 ac 0
* the reset's own copy with the feedback gates of its vg buffer and vsd loop brought out (benches/stability.py)
xreset in csa vg vdd 0 irst vref g3 g2 g1 g0 r2 r1 r0 vgfb csafb ormex_reset_cut
vvg vgfb vg dc 0 ac 0
ivg 0 vg dc 0 ac 0
* the vsd loop's input holds csa's operating point but no ac until rhold is shorted: its crossover lies
* four decades below those of the csa and the vg buffer, and closed it would take their low-frequency gain
vvsd csafb csahold dc 0 ac 0
ivsd 0 csa dc 0 ac 0
rhold csahold csa 1t
chold csahold 0 1
xinj in 0 0 vhi vhi vdd 0 ormex_inj
vhi vhi 0 1.2
xnet csa vg inn out vdd 0 p1 p0 ormex_shaper_net
xamp vref inn out_drv vdd 0 vbs ormex_shaper_amp
vamp out out_drv dc 0 ac 0
iamp 0 out_drv dc 0 ac 0
xdet in 0 ormex_detector ileak={ileak}
cload out 0 1p
* the discriminator's input is part of the shaper amplifier's load: threshold code 8, trims at their middle codes, counting on
xdisc out hit vdd vdd 0 vbd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 ormex_disc
xhitload hit 0 0 vdd vdd hitload sky130_fd_sc_hd__inv_1

.control
set num_threads=1
alter vcsa acmag=1
ac dec 20 10 10g
wrdata csa_vrun.txt v(csa_drv) i(vcsa)
alter vcsa acmag=0
alter icsa acmag=1
ac dec 20 10 10g
wrdata csa_irun.txt v(csa_drv) i(vcsa)
alter icsa acmag=0
alter vamp acmag=1
ac dec 20 10 10g
wrdata amp_vrun.txt v(out_drv) i(vamp)
alter vamp acmag=0
alter iamp acmag=1
ac dec 20 10 10g
wrdata amp_irun.txt v(out_drv) i(vamp)
alter iamp acmag=0
alter vvg acmag=1
ac dec 20 1 10g
wrdata vgbuf_vrun.txt v(vg) i(vvg)
alter vvg acmag=0
alter ivg acmag=1
ac dec 20 1 10g
wrdata vgbuf_irun.txt v(vg) i(vvg)
alter ivg acmag=0

alterparam ileak=0.1n
reset
alter rhold resistance=1m
alter chold capacitance=1f
alter vvsd acmag=1
ac dec 20 0.01 1meg
wrdata vsd_0p1na_vrun.txt v(csa) i(vvsd)
alter vvsd acmag=0
alter ivsd acmag=1
ac dec 20 0.01 1meg
wrdata vsd_0p1na_irun.txt v(csa) i(vvsd)
alter ivsd acmag=0

alterparam ileak=5n
reset
alter rhold resistance=1m
alter chold capacitance=1f
alter vvsd acmag=1
ac dec 20 0.01 1meg
wrdata vsd_5na_vrun.txt v(csa) i(vvsd)
alter vvsd acmag=0
alter ivsd acmag=1
ac dec 20 0.01 1meg
wrdata vsd_5na_irun.txt v(csa) i(vvsd)
.endc
.end
