.subckt ormex_bias vdd vddi vss iref vbp vcp vcn vbn vbs vref irst vbf vbd

* mirror master: one finger of the csa input device at its density; the legs below share its vdd
xmref iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input finger, 1 ua/um at 10 ua

* vref diode on vddi beside the input device, so vref tracks the csa input and not vdd
xmvr vrd vrd vddi vddi sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one input finger at its density, 10 ua: a narrower finger bins to another threshold
xmvs vrd vbnd svs vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ two sink diode fingers, 10 ua; degenerated so its noise stays off vref
xrvs svs vss vss sky130_fd_pr__res_high_po w=2 l=193.5 $ half xrbn

* vref: the diode's gate through a low-pass; gates only, so no drop
xrref vrd vref vss sky130_fd_pr__res_high_po w=0.35 l=2004 $ 2 mohm
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pf
xcrefm vss vref vss vss sky130_fd_pr__nfet_01v8 w=240 l=10 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ gate cap near 20 pf; 30 pf x 2 mohm puts the corner near 2.7 khz, far below the pulse band
cwref vref vss 20f $ est. wire

* vbp: the same gate, filtered, for the csa load and follower sources; gates only
xrbp iref vbp vss sky130_fd_pr__res_high_po w=0.35 l=4008 $ 4 mohm: the filter's own noise at vbp falls as 1 / (r c^2)
xcbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=10 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5 $ gate cap near 40 pf, lvt stays inverted at 1.62 v; 1 khz corner keeps the reference's 1/f out of the load; its 160 us lengthens the start-up, 685 us at ss_cold against 1 ms
cwbp vbp vss 20f $ est. wire

* 5 ua legs: two reference fingers in series
xmps1 ps1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of iref
xmps2 vbs iref ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of iref
xmbs vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shaper bias diode, 5 ua

xmpn1 pn1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of iref
xmpn2 vbnd iref pn1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of iref
xmbn vbnd vbnd sbn vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one 6 um finger of the fold sink
xrbn sbn vss vss sky130_fd_pr__res_high_po w=2 l=387 $ 59 x the sink's degeneration
* vbn filter: the sink copies its leg 62 times over, noise too; gates only, so no drop
xrfbn vbnd vbn vss sky130_fd_pr__res_high_po w=0.35 l=4008 $ 4 mohm: the sink passes vbn's noise to the fold, and it falls as 1 / (r c^2)
xcfbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=480 l=10 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5 $ gate cap near 40 pf, 1 khz corner; 160 us, as vbp

* vbf: low-density diode for the csa's follower source and level shift, fed by a copy of the sink leg
xmfn vbfd vbnd sfn vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the sink diode, 5 ua
xrfn sfn vss vss sky130_fd_pr__res_high_po w=2 l=387 $ as xrbn
xmbf vbfd vbfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.25 ua/um, a quarter of the reference density
* vbf filter, as vbp; gates only
xrfbf vbfd vbf vss sky130_fd_pr__res_high_po w=0.35 l=2004 $ 2 mohm
xcfbf vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=10 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ gate cap near 20 pf, 4 khz corner
cwbf vbf vss 20f $ est. wire

* 2.5 ua legs: four reference fingers in series
xmpc1 pc1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of iref
xmpc2 pc2 iref pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of iref
xmpc3 pc3 iref pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of iref
xmpc4 vcnd iref pc3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of iref
xmcn vcnd vcnd scn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the csa's density
xrcn scn vss vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kohm sets the fold node near 0.5 v
* vcn filter: the fold node is high-impedance, so the cascode passes its gate noise to the core; gates only
xrfcn vcnd vcn vss sky130_fd_pr__res_high_po w=0.35 l=2004 $ 2 mohm
xcfcn vss vcn vss vss sky130_fd_pr__nfet_01v8 w=240 l=10 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ gate cap near 20 pf, 4 khz corner

xrcp vdd scp vss sky130_fd_pr__res_high_po w=0.35 l=158 $ 158 kohm, room for the load source
xmcp vcpd vcpd scp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ load cascode xm6 at its density, 12.5 ua in 160 um, so ld sits the resistor's drop below vdd
xmnc1 vcpd vbs nc1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the 5 ua diode
xmnc2 nc1 vbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the 5 ua diode
* vcp filter, as vcn; gates only
xrfcp vcpd vcp vss sky130_fd_pr__res_high_po w=0.35 l=2004 $ 2 mohm
xcfcp vdd vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=10 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ gate cap near 20 pf, 4 khz corner

* irst: series-parallel divider, 2.5 ua / 64 / 16
xmpd1 pd1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of iref
xmpd2 pd2 iref pd1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of iref
xmpd3 pd3 iref pd2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of iref
xmpd4 nd iref pd3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of iref
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ eight units in parallel
xmnd1 pd nd n1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units in series
xmnd2 n1 nd n2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xmnd3 n2 nd n3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xmnd4 n3 nd n4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xmnd5 n4 nd n5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xmnd6 n5 nd n6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xmnd7 n6 nd n7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xmnd8 n7 nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ four units in parallel
xmpo1 p1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units in series
xmpo2 p2 pd p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xmpo3 p3 pd p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xmpo4 irst pd p3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* vbd: the discriminator's reference, 2.5 ua into 25 units of w=1 l=4 (100 na a unit); four reference fingers in series
xmpb1 pb1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of iref
xmpb2 pb2 iref pb1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of iref
xmpb3 pb3 iref pb2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of iref
xmpb4 vbdd iref pb3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of iref
xmbd vbdd vbdd vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 nf=25 ad=3.77 as=3.77 pd=33.54 ps=33.54 $ 25 units: the discriminator's references and timers copy this unit
xrbd vbdd vbd vss sky130_fd_pr__res_high_po w=0.35 l=1002 $ 1 mohm: keeps the discriminator's switching off the diode; gates only, so no drop
xcbd vss vbd vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gate cap near 3.4 pf, a 45 khz corner
.ends ormex_bias
