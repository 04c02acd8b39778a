.subckt ormex_reset in csa vg vdd vss irst vref g3 g2 g1 g0 r2 r1 r0

* feedback capacitor: one shaper cd cell plus binary units of cell / 21, 3.4 % a step at code 8
xcf in csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 $ 126 ff, the shaper's cd cell, so cd / cf holds over the cap corners
xcu0 in u0 sky130_fd_pr__cap_mim_m3_1 w=1.585 l=1.585 $ 6.0 ff; the kit's edge term moves it +24 %/-21 %
xcu1 in u1 sky130_fd_pr__cap_mim_m3_1 w=2.303 l=2.303 $ 12.0 ff
xcu2 in u2 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32 $ 24.1 ff
xcu3 in u3 sky130_fd_pr__cap_mim_m3_1 w=4.757 l=4.757 $ 48.2 ff

* gain bits, inverted
xig0 gb0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xig0n gb0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
xig1 gb1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xig1n gb1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
xig2 gb2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xig2n gb2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
xig3 gb3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xig3n gb3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic

* unit switches on the csa side; an off unit's plate is parked at pk, near csa, so a write moves little charge
xsu0 u0 gb0 csa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kohms against 6 ff
xsu0p u0 g0 pk vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of xsu0: pk sits at csa's level
xsu1 u1 gb1 csa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kohms against 12 ff
xsu1p u1 g1 pk vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of xsu1
xsu2 u2 gb2 csa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kohms against 24 ff
xsu2p u2 g2 pk vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of xsu2
xsu3 u3 gb3 csa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ kohms against 48 ff
xsu3p u3 g3 pk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xsu3

* park level: a copy of the replica on vrep, so pk follows csa over corners and reset codes and not the loop's vg
xmpk1 pkm pa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two xmpa units in series, about 1.25 na
xmpk2 pk pa pkm vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second unit of the series pair
xmpk vss vrep pk vdd sky130_fd_pr__pfet_01v8 w=34.5 l=1.2 nf=69 ad=5.075 as=5.075 pd=55.3 ps=55.3 $ 1.25 x xmrep's density on vrep, drain at vss: pk sits where the loop holds csa, at any leakage
xcpk vdd pk sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, takes the plates' charge; to vdd so pk starts high at power-up

* feedback device: 42 base fingers plus 2, 4, 8, 16 switched with the capacitor bits, in cf's proportion
xmf in vg csa vdd sky130_fd_pr__pfet_01v8 w=21 l=1.2 nf=42 ad=3.045 as=3.19 pd=33.18 ps=34.76 $ 42 fingers of 0.5/1.2, 25.2 um2 at code 0 for the mpz / mf ratio
xmf0 in m0 csa vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ 2 fingers
xmf1 in m1 csa vdd sky130_fd_pr__pfet_01v8 w=2 l=1.2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74 $ 4 fingers
xmf2 in m2 csa vdd sky130_fd_pr__pfet_01v8 w=4 l=1.2 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9 $ 8 fingers
xmf3 in m3 csa vdd sky130_fd_pr__pfet_01v8 w=8 l=1.2 nf=16 ad=1.16 as=1.305 pd=12.64 ps=14.22 $ 16 fingers

* an on unit's gate follows vg, an off unit's gate sits at csa
xsm0 m0 g0 vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only
xsm0p m0 g0 csa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only
xsm1 m1 g1 vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only
xsm1p m1 g1 csa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only
xsm2 m2 g2 vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only
xsm2p m2 g2 csa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only
xsm3 m3 g3 vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only
xsm3p m3 g3 csa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only

* irst in, copied down and up at nanoamps
xmi irst irst vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 16 fingers of 4 um
xmic pa irst vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ copy of irst
xmpa pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
xmpb sa pa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ four units feed the offset pair

* replica: vsd(mf) = n ut ln(d1/d2), f1 and f2 share source and well
xmr1 vss vref sa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense, weak inversion; lvt leaves sa room below vdd
xmr2 sc sc sa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ eight of xmr1's fingers, about 70 times sparser: vsd(mf) near 105 mv at 70 c
xmrep vrep vrep sc vdd sky130_fd_pr__pfet_01v8 w=36.5 l=1.2 nf=73 ad=5.365 as=5.365 pd=58.46 ps=58.46 $ 1.25 x mf's fingers at gain code 8: at 1 na mf then sits nut ln 1.25 above sc, where the loop holds it

* mrep current, trimmed by the reset code
xmk vrep irst vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 6/16 of irst
xmk2 k2 irst vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ r2 step, one finger
xmk1a k1 irst k1m vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ r1 step, two fingers in series
xmk1b k1m irst vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ r1 step
xmk0a k0 irst k0m1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ r0 step, four fingers in series
xmk0b k0m1 irst k0m2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ r0 step
xmk0c k0m2 irst k0m3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ r0 step
xmk0d k0m3 irst vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ r0 step
xsk0 vrep r0 k0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xsk1 vrep r1 k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xsk2 vrep r2 k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

* vsd loop: holds csa at sc, so vsd of mf keeps its 1 na value whatever the leakage; the replica only sets vt's start
xmq1 lq1 pa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two 1/20 units in series on pa, about irst / 10; a longer stack settles for milliseconds at power-up
xmq2 lt pa lq1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xmqa vt csa lt vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ five fingers against four: csa balances nut ln 1.25 above sc, which lifts vsd most at ff_hot but leaves the follower its room; lvt leaves the tail room at ss_cold
xmqb qb sc lt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four fingers of xmqa's; long, so the drains' difference moves little; wells at vdd, since a well on lt would take the tail's nanoamps hundreds of us to charge at power-up
xmqc qb qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror
xmqd vt qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror
xcq vt vrep sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pf: crossover 100 to 200 hz, well below the pole of mf and cf at 0.1 na; on vrep, so vt starts at the replica's level
xcr vrep vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pf: the loop's current through xcq lands here and not on mrep's 30 mohm, so vrep and pk barely move on a pulse; to vss, so mrep charges it fast at power-up

* vg buffer: the shaper's mpz puts pfs on vg
xmt tail vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 ua at the input density
xmba da vt tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair in weak inversion
xmbb vg vg tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair in weak inversion
xmla da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror
xmlb vg da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror

cwvg vg vss 50f $ est. wire
cwrep vrep vss 10f $ est. wire
cwvt vt vss 10f $ est. wire
.ends ormex_reset
