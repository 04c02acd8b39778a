.subckt ormex_csa in csa vdd vss vbp vcp vcn vbn

* input device, lvt: its 1/f is five times lower and its vsg leaves csa headroom
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=25 ad=37.7 as=37.7 pd=267.54 ps=267.54 $ 250 um2, cgs near cdet/4 for the enc

* fold sink, degenerated
xm2 fold vbn sink vss sky130_fd_pr__nfet_01v8 w=124 l=4 nf=62 ad=17.98 as=18.56 pd=141.98 ps=146.56 $ 62 bias fingers (the bias legs run 11% light), 275 ua in strong inversion
xrs sink vss vss sky130_fd_pr__res_high_po w=2 l=2.74 $ bias leg's resistor / 62, 0.18 v drop cuts the sink's noise current

* cascode and cascoded load, 25 ua
xm3 core vcn fold vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten bias cascodes
xm5 ld vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 2.5 reference fingers
xm6 core vcp ld vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten bias cascodes

* compensation at the core output
xcc core vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pf, loop crossover near 5 mhz

* follower, own well, 25 ua
xm7 vss core csa csa sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ low vsg keeps the core output above the fold
xm8 csa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 2.5 reference fingers
.ends ormex_csa
