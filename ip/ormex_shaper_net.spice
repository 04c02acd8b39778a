.subckt ormex_shaper_net csa vg inn out vdd vss p1 p0

* differentiator, bottom plates on csa: cells of cf's base, so cd / cf holds over the cap corners
xcd1 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 $ 92 cells, 11.6 pf, n = cd / cf = 66.6 at code 8
xcd2 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd3 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd4 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd5 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd6 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd7 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd8 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd9 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd10 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd11 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd12 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd13 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd14 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd15 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd16 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd17 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd18 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd19 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd20 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd21 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd22 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd23 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd24 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd25 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd26 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd27 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd28 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd29 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd30 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd31 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd32 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd33 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd34 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd35 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd36 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd37 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd38 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd39 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd40 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd41 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd42 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd43 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd44 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd45 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd46 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd47 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd48 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd49 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd50 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd51 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd52 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd53 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd54 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd55 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd56 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd57 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd58 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd59 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd60 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd61 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd62 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd63 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd64 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd65 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd66 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd67 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd68 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd69 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd70 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd71 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd72 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd73 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd74 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd75 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd76 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd77 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd78 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd79 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd80 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd81 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd82 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd83 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd84 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd85 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd86 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd87 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd88 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd89 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd90 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd91 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xcd92 x csa sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8

* pole-zero device, 92 x mf's 42 base fingers, so mpz / mf = cd / cf at every code
xmpz1 x vg csa vdd sky130_fd_pr__pfet_01v8 w=966 l=1.2 nf=1932 ad=140.07 as=140.215 pd=1526.28 ps=1527.86 $ mf's 0.5 um fingers: a wider finger bins to other thresholds
xmpz2 x vg csa vdd sky130_fd_pr__pfet_01v8 w=966 l=1.2 nf=1932 ad=140.07 as=140.215 pd=1526.28 ps=1527.86 $ second half: the kit's bins stop at 1010 um a device

* rd, 7 units of 12.2 kohm: 4 fixed, then the p1 pair and the p0 unit next to inn
xrd1 x rd1 vss sky130_fd_pr__res_high_po w=0.69 l=24.72 $ unit = rd / 5 at peaking code 1, tau1 = rd (cd + 0.72 pf at x) = ri ci
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.69 l=24.72
xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.69 l=24.72
xrd4 rd3 dp1 vss sky130_fd_pr__res_high_po w=0.69 l=24.72
xrd5 dp1 dm1 vss sky130_fd_pr__res_high_po w=0.69 l=24.72
xrd6 dm1 dp0 vss sky130_fd_pr__res_high_po w=0.69 l=24.72
xrd7 dp0 inn vss sky130_fd_pr__res_high_po w=0.69 l=24.72

* integrator feedback, ri 7 units of 124.8 kohm in rd's pattern
xri1 out ri1 vss sky130_fd_pr__res_high_po w=0.69 l=263.35 $ ri / rd = 10.2 unit for unit, so p1 p0 move tau1 and tau2 together
xri2 ri1 ri2 vss sky130_fd_pr__res_high_po w=0.69 l=263.35
xri3 ri2 ri3 vss sky130_fd_pr__res_high_po w=0.69 l=263.35
xri4 ri3 ip1 vss sky130_fd_pr__res_high_po w=0.69 l=263.35
xri5 ip1 im1 vss sky130_fd_pr__res_high_po w=0.69 l=263.35
xri6 im1 ip0 vss sky130_fd_pr__res_high_po w=0.69 l=263.35
xri7 ip0 inn vss sky130_fd_pr__res_high_po w=0.69 l=263.35

* peaking select: a low pin shorts its segments. the switches sit next to inn, near vref,
* where a pmos with its well at vdd barely conducts, so each is lvt in its own well at its source
xsd1 dp1 p1 dp0 dp0 sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38 $ ron 0.5 % of rd at code 0, ss_cold
xsd0 dp0 p0 inn inn sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38 $ ron 0.5 % of rd at code 0, ss_cold
xsi1 ip1 p1 ip0 ip0 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ two of xsd1's twenty fingers, ron / ri = ron / rd
xsi0 ip0 p0 inn inn sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ two of xsd0's twenty fingers

xci inn out sky130_fd_pr__cap_mim_m3_1 w=24.41 l=24.41 $ 1.206 pF, tau2 = ri ci

* estimated wire loads
cwx x vss 30f $ est. wire, cd plates to rd
cwinn inn vss 15f $ est. wire
.ends ormex_shaper_net
