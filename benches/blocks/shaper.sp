shaper block bench
* network and amplifier behind a stand-in csa: an ideal amplifier with cf = 174.5 ff and an mf
* stand-in (pfet w=29 l=1.2 in 0.5 um fingers, as mf at code 8) on the replica's vg, so the csa step returns through mf as in the
* channel and mpz cancels it. copies a and b take 10 and 20 fc at 2 us, copy c is held for .noise

.param vrefdc = {1.25 + 1.4*(vdd - 1.8)}
.param tq = 55n
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}

* bias stand-ins
ibs 0 vbs 5u
xmbs vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vref vref 0 {vrefdc}

* replica: vg for 1 na at vsd = vsg, csa settles near vref + 0.12
vrep rep vref 0.12
xmrep rep vg vg vdda sky130_fd_pr__pfet_01v8 w=29 l=1.2 nf=58 ad=4.205 as=4.35 pd=45.82 ps=47.4
irep vg 0 1n
cvg vg 0 10n

* peaking code, each pin through 1 kohm
.param pcode=1
vp1 p1s 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vp0 p0s 0 {vdd*(pcode-2*floor(pcode/2))}
rp1 p1s p1 1k
rp0 p0s p0 1k

* copy a, 10 fc
ecsaa csaa 0 vref ina 1e4
cfa ina csaa 174.5f
xmfa csaa vg ina vdda sky130_fd_pr__pfet_01v8 w=29 l=1.2 nf=58 ad=4.205 as=4.35 pd=45.82 ps=47.4
ileaka ina 0 1n
ihita ina 0 pwl(0 0 2u 0 2.005u {10f/tq} 2.055u {10f/tq} 2.06u 0)
xneta csaa vg inna outa vdda 0 p1 p0 ormex_shaper_net
xampa vref inna outa vdda 0 vbs ormex_shaper_amp
cloada outa 0 1p

* copy b, 20 fc
ecsab csab 0 vref inb 1e4
cfb inb csab 174.5f
xmfb csab vg inb vddb sky130_fd_pr__pfet_01v8 w=29 l=1.2 nf=58 ad=4.205 as=4.35 pd=45.82 ps=47.4
ileakb inb 0 1n
ihitb inb 0 pwl(0 0 2u 0 2.005u {20f/tq} 2.055u {20f/tq} 2.06u 0)
xnetb csab vg innb outb vddb 0 p1 p0 ormex_shaper_net
xampb vref innb outb vddb 0 vbs ormex_shaper_amp
cloadb outb 0 1p

* copy c, csa held quiet, its own diode keeps mpz at 67 na
vcsac csac vref dc 0.12 ac 1
xmfc csac vgc vgc vddc sky130_fd_pr__pfet_01v8 w=29 l=1.2 nf=58 ad=4.205 as=4.35 pd=45.82 ps=47.4
ileakc vgc 0 1n
cfolc vgc csac 10n
xnetc csac vgc innc outc vddc 0 p1 p0 ormex_shaper_net
xampc vref innc outc vddc 0 vbs ormex_shaper_amp
cloadc outc 0 1p

.control
set num_threads=1

* shaper noise alone, 1 hz to 100 mhz
noise v(outc) vcsac dec 20 1 100meg
setplot noise2
let vn = onoise_total
setplot const

save outa outb csaa i(vddc) @m.xampb.xm6.msky130_fd_pr__nfet_01v8[vdsat]
tran 5n 14u 0 5n
meas tran rest avg v(outa) from=1u to=1.99u
meas tran idd avg i(vddc) from=1u to=1.99u
meas tran csa0 avg v(csaa) from=1u to=1.99u
meas tran vdsat6 avg @m.xampb.xm6.msky130_fd_pr__nfet_01v8[vdsat] from=1u to=1.99u
meas tran mina min v(outa) from=2u to=8u
meas tran minb min v(outb) from=2u to=8u
meas tran tpk min_at v(outa) from=2u to=8u
meas tran tstep when v(csaa)=csa0+0.0333 rise=1
meas tran endb find v(outb) at=12.03u

* each measure is taken once, so a failed one leaves its vector undefined and the deck stops
let out_rest_v = rest
let amp_ua = -1e6*idd
let peak10_mv = 1e3*(rest - mina)
let peak20_mv = 1e3*(rest - minb)
let gain_mv_fc = peak10_mv/10
let lin20_pct = 100*(peak20_mv/(2*peak10_mv) - 1)
let peaking_us = 1e6*(tpk - tstep)
let return20_mv = 1e3*(endb - rest)
let margin20_mv = 1e3*(minb - vdsat6)
let noise_uv = 1e6*noise2.vn
let noise_e = noise_uv/(gain_mv_fc*1e3*1.602e-4)
echo "out_rest_v = $&out_rest_v"
echo "amp_ua = $&amp_ua"
echo "peak10_mv = $&peak10_mv"
echo "peak20_mv = $&peak20_mv"
echo "gain_mv_fc = $&gain_mv_fc"
echo "lin20_pct = $&lin20_pct"
echo "peaking_us = $&peaking_us"
echo "return20_mv = $&return20_mv"
echo "margin20_mv = $&margin20_mv"
echo "noise_uv = $&noise_uv"
echo "noise_e = $&noise_e"
.endc
.end
