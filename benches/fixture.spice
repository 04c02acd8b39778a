* channel with its bench surroundings; the deck sets gcode, rcode, pcode, inj_enable (0 or 1), vinj_lo_v and drives vdd, vddi, tp and the hits
* the discriminator's codes and track have defaults below that a later .param overrides: threshold code 8 (1 fc), trims at their middle codes, counting on
.param tcode=8 kcode=64 scode=16 track_on=0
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

* discriminator: threshold, offset and scale trim codes and track follow the supply, each pin through 1 kohm
et5 t5s 0 vdd 0 {floor(tcode/32)-2*floor(tcode/64)}
et4 t4s 0 vdd 0 {floor(tcode/16)-2*floor(tcode/32)}
et3 t3s 0 vdd 0 {floor(tcode/8)-2*floor(tcode/16)}
et2 t2s 0 vdd 0 {floor(tcode/4)-2*floor(tcode/8)}
et1 t1s 0 vdd 0 {floor(tcode/2)-2*floor(tcode/4)}
et0 t0s 0 vdd 0 {floor(tcode/1)-2*floor(tcode/2)}
rt5 t5s t5 1k
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k
ek6 k6s 0 vdd 0 {floor(kcode/64)-2*floor(kcode/128)}
ek5 k5s 0 vdd 0 {floor(kcode/32)-2*floor(kcode/64)}
ek4 k4s 0 vdd 0 {floor(kcode/16)-2*floor(kcode/32)}
ek3 k3s 0 vdd 0 {floor(kcode/8)-2*floor(kcode/16)}
ek2 k2s 0 vdd 0 {floor(kcode/4)-2*floor(kcode/8)}
ek1 k1s 0 vdd 0 {floor(kcode/2)-2*floor(kcode/4)}
ek0 k0s 0 vdd 0 {floor(kcode/1)-2*floor(kcode/2)}
rk6 k6s k6 1k
rk5 k5s k5 1k
rk4 k4s k4 1k
rk3 k3s k3 1k
rk2 k2s k2 1k
rk1 k1s k1 1k
rk0 k0s k0 1k
es4 s4s 0 vdd 0 {floor(scode/16)-2*floor(scode/32)}
es3 s3s 0 vdd 0 {floor(scode/8)-2*floor(scode/16)}
es2 s2s 0 vdd 0 {floor(scode/4)-2*floor(scode/8)}
es1 s1s 0 vdd 0 {floor(scode/2)-2*floor(scode/4)}
es0 s0s 0 vdd 0 {floor(scode/1)-2*floor(scode/2)}
rs4 s4s s4 1k
rs3 s3s s3 1k
rs2 s2s s2 1k
rs1 s1s s1 1k
rs0 s0s s0 1k
etrack tracks 0 vdd 0 {track_on}
rtrack tracks track 1k

* vddd, the logic's supply, follows vdd; hit drives one standard-cell input on it
evddd vddd 0 vdd 0 1
xhitload hit 0 0 vddd vddd hitload sky130_fd_sc_hd__inv_1

xch in out hit tp inj_en vinj_hi vinj_lo iref g3 g2 g1 g0 r2 r1 r0 p1 p0 track t5 t4 t3 t2 t1 t0 k6 k5 k4 k3 k2 k1 k0 s4 s3 s2 s1 s0 vdd vddi vddd 0 ormex_channel
xdet in 0 ormex_detector ileak={ileak}
cload out 0 1p
