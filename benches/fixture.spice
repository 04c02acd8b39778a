* channel with its bench surroundings; the deck sets gcode, rcode, pcode, inj_enable (0 or 1), vinj_lo_v and drives vdd, vddi, tp and the hits
* the detector leaks ileak, 1 na unless a later .param sets it
.param ileak=1n

* reference current: 10 uA sink with 10 mohm, scaled with the supply so that it ramps with it
giref iref 0 vdd 0 {10u/vdd}
rref iref 0 10meg

* gain, reset and peaking codes follow the supply, each pin through 1 kohm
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

* injector levels and enable, through 1 kohm
vhi his 0 1.2
vlo los 0 {vinj_lo_v}
een ens 0 vdd 0 {inj_enable}
rhi his vinj_hi 1k
rlo los vinj_lo 1k
ren ens inj_en 1k
rtp tps tp 1k

xch in out tp inj_en vinj_hi vinj_lo iref g3 g2 g1 g0 r2 r1 r0 p1 p0 vdd vddi 0 ormex_channel
xdet in 0 ormex_detector ileak={ileak}
cload out 0 1p
