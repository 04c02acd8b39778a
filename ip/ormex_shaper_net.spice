.subckt ormex_shaper_net csa vg inn out vdd vss p1 p0

* differentiator, bottom plates on csa
xcd1 x csa sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27 $ 1.005 pF plates, 10 make 67 x cf at code 8
xcd2 x csa sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
xcd3 x csa sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
xcd4 x csa sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
xcd5 x csa sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
xcd6 x csa sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
xcd7 x csa sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
xcd8 x csa sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
xcd9 x csa sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
xcd10 x csa sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27

* pole-zero device, 67 x mf at code 8
xmpz1 x vg csa vdd sky130_fd_pr__pfet_01v8 w=837.5 l=1.2 nf=1675 ad=121.44 as=121.51 pd=1323.3 ps=1324.1 $ mpz = 67 x mf at code 8 (3350 units), in mf's 0.5 um fingers: a wider finger bins to other thresholds
xmpz2 x vg csa vdd sky130_fd_pr__pfet_01v8 w=837.5 l=1.2 nf=1675 ad=121.44 as=121.51 pd=1323.3 ps=1324.1 $ second half: the kit's bins stop at 1010 um a device

* rd, 8 units of 12.1 kohm: 5 fixed, then the p1 pair and the p0 unit next to inn
xrd1 x rd1 vss sky130_fd_pr__res_high_po w=0.69 l=24.56 $ unit = rd / 6 at peaking code 1, tau1 = rd (cd + 0.62 pf at x) = ri ci
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.69 l=24.56
xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.69 l=24.56
xrd4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.69 l=24.56
xrd5 rd4 dp1 vss sky130_fd_pr__res_high_po w=0.69 l=24.56
xrd6 dp1 dm1 vss sky130_fd_pr__res_high_po w=0.69 l=24.56
xrd7 dm1 dp0 vss sky130_fd_pr__res_high_po w=0.69 l=24.56
xrd8 dp0 inn vss sky130_fd_pr__res_high_po w=0.69 l=24.56

* integrator feedback, ri 8 units of 107.2 kohm in rd's pattern
xri1 out ri1 vss sky130_fd_pr__res_high_po w=0.69 l=226.06 $ ri / rd = 8.85 unit for unit, so p1 p0 move tau1 and tau2 together
xri2 ri1 ri2 vss sky130_fd_pr__res_high_po w=0.69 l=226.06
xri3 ri2 ri3 vss sky130_fd_pr__res_high_po w=0.69 l=226.06
xri4 ri3 ri4 vss sky130_fd_pr__res_high_po w=0.69 l=226.06
xri5 ri4 ip1 vss sky130_fd_pr__res_high_po w=0.69 l=226.06
xri6 ip1 im1 vss sky130_fd_pr__res_high_po w=0.69 l=226.06
xri7 im1 ip0 vss sky130_fd_pr__res_high_po w=0.69 l=226.06
xri8 ip0 inn vss sky130_fd_pr__res_high_po w=0.69 l=226.06

* peaking select: a low pin shorts its segments. the switches sit next to inn, near vref,
* where a pmos with its well at vdd barely conducts, so each is lvt in its own well at its source
xsd1 dp1 p1 dp0 dp0 sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ ron 0.5 % of rd at code 0, ss
xsd0 dp0 p0 inn inn sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ ron 0.5 % of rd at code 0, ss
xsi1 ip1 p1 ip0 ip0 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one of xsd1's nine fingers, ron / ri = ron / rd
xsi0 ip0 p0 inn inn sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one of xsd0's nine fingers

xci inn out sky130_fd_pr__cap_mim_m3_1 w=24.41 l=24.41 $ 1.206 pF, tau2 = ri ci

* estimated wire loads
cwx x vss 30f $ est. wire, cd plates to rd
cwinn inn vss 15f $ est. wire
.ends ormex_shaper_net
