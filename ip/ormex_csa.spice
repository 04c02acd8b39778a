.subckt ormex_csa in csa vdd vddi vss vbp vcp vcn vbn vbf

* input device, lvt: its 1/f is five times lower and its vsg leaves csa headroom
* source and well on vddi: the pixel returns to vss, so a ripple here would be charge at in
xm1 fold in vddi vddi sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=25 ad=37.7 as=37.7 pd=267.54 ps=267.54 $ 250 um2, cgs near cdet/4 for the enc

* fold sink, degenerated
xm2 fold vbn sink vss sky130_fd_pr__nfet_01v8 w=354 l=4 nf=59 ad=52.2 as=52.2 pd=377.4 ps=377.4 $ 59 bias fingers (the bias legs run 11% light), 262 ua; 6 um fingers keep vdsat low at ff_hot, which leaves xrs its drop
xrs sink vss vss sky130_fd_pr__res_high_po w=2 l=5.35 $ bias leg's resistor / 59: 0.28 v at tt cuts the sink's noise current; xm2's headroom at ff_hot bounds it

* cascode and cascoded load, 12.5 ua
xm3 core vcn fold vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ ten bias cascodes; low vdsat, the core is lowest at ss
xm5 ld vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 1.25 reference fingers: half the branch current halves the load's noise and lifts the fold for xm2
xm6 core vcp ld vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ ten bias cascodes; low vdsat leaves the core its 20 fc swing at ff

* compensation at the core output
xcc core vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pf, loop crossover near 5 mhz

* level shift: xrsh1..7 carry what xm9 gives beyond xm11's sink, so fg + vsg(xm10) sits a fixed drop
* above the core; xm10 runs at xm7's density, so csa - core is that drop at every corner
xm9 shift vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low density, sits near csa; few ua, so its ro barely loads the core
xrsh1 shift rsh1 vss sky130_fd_pr__res_high_po w=0.35 l=21.03 $ 153 kohm in seven drawn segments, each with its own heads; 1.9 ua left after xm11
xrsh2 rsh1 rsh2 vss sky130_fd_pr__res_high_po w=0.35 l=21.03
xrsh3 rsh2 rsh3 vss sky130_fd_pr__res_high_po w=0.35 l=21.03
xrsh4 rsh3 rsh4 vss sky130_fd_pr__res_high_po w=0.35 l=21.03
xrsh5 rsh4 rsh5 vss sky130_fd_pr__res_high_po w=0.35 l=21.03
xrsh6 rsh5 rsh6 vss sky130_fd_pr__res_high_po w=0.35 l=21.03
xrsh7 rsh6 core vss sky130_fd_pr__res_high_po w=0.35 l=21.03
xcsh shift core sky130_fd_pr__cap_mim_m3_1 w=44.8 l=44.8 $ 4 pf bypass, keeps the shift's pole off the loop; the noise currents of xm9 and xm11 would otherwise act through the string above the pulse band
xm10 fg fg shift shift sky130_fd_pr__pfet_01v8_lvt w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ xm7's density at xm11's current, own well as xm7
xcfg fg shift sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pf bypass: xm11's noise current would otherwise act on fg through 1/gm of xm10
xm11 fg nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large and weak: its noise reaches the core
xm12 nd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.8 ua
xm13 nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm11

* follower, own well, 25 ua
xm7 vss fg csa csa sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 1 um: little dibl, so xm10 tracks it with a volt less across it
xm8 csa vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ low density: small vdsat leaves csa its 20 fc swing at ff

.ends ormex_csa
