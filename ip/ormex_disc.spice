.subckt ormex_disc out hit vdd vddd vss vbd track t5 t4 t3 t2 t1 t0 k6 k5 k4 k3 k2 k1 k0 s4 s3 s2 s1 s0
* hit is high while out sits more than the threshold below the held rest level; codes are static levels,
* t the threshold (0.2 + 0.1 t fC), k the offset trim (0.5 mV a step, middle 63/64), s the scale trim (1 % a step, 1.00 at 15)

* ---- references, all from vbd: the bias's 2.5 ua diode of 25 units w=1 l=4, 100 na a unit
xmpgn pg vbd vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ ten units, about 0.85 ua into the comparator's pmos reference
xmpg pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pmos reference, 0.85 ua; its copies of one geometry feed the comparator's sources
* scale trim: the dac's reference is 85 + s long units of about 11 na, so the step runs 0.85 to 1.16 of nominal in 1 % steps (R21)
xmsfa pdac vbd nsf vss sky130_fd_pr__nfet_01v8 w=85 l=20 nf=85 ad=12.47 as=12.47 pd=110.9 ps=110.9 $ 85 fixed units, each two w=1 l=20 in series (the kit stops at l=20): about 11 na each
xmsfb nsf vbd vss vss sky130_fd_pr__nfet_01v8 w=85 l=20 nf=85 ad=12.47 as=12.47 pd=110.9 ps=110.9 $ second of each series pair
xms0a ns0 vbd nm0 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scale bit 0: 1 unit
xms0b nm0 vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second of each series pair
xss0 pdac s0 ns0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum: it carries at most 0.2 ua
xms1a ns1 vbd nm1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ scale bit 1: 2 units
xms1b nm1 vbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ second of each series pair
xss1 pdac s1 ns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum: it carries at most 0.2 ua
xms2a ns2 vbd nm2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ scale bit 2: 4 units
xms2b nm2 vbd vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ second of each series pair
xss2 pdac s2 ns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum: it carries at most 0.2 ua
xms3a ns3 vbd nm3 vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ scale bit 3: 8 units
xms3b nm3 vbd vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ second of each series pair
xss3 pdac s3 ns3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum: it carries at most 0.2 ua
xms4a ns4 vbd nm4 vss sky130_fd_pr__nfet_01v8 w=16 l=20 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ scale bit 4: 16 units
xms4b nm4 vbd vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ second of each series pair
xss4 pdac s4 ns4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, minimum: it carries at most 0.2 ua
xmpd pdac pdac vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=4 nf=25 ad=3.77 as=3.77 pd=33.54 ps=33.54 $ 25 units, about 44 na each at s = 15
xmpc ndac pdac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit of 25: about 45 na into the dac's diode
xmnd ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ eight units of w=2 l=8: the dac unit on ndac is about 6 na at s = 15

* ---- comparator: lvt pmos pair on out and held, each with its own 0.85 ua source and 290 kohm between the sources;
* sinks at the sources set the trip point: at equal drain currents out - held = -(ia - ib) r / 2, whatever the pair's gm
xmi1 sa pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.85 ua, pg's geometry; 96 um2 and w/l 1.5: their mismatch times r / 2 stays near 1 mv, and 0.11 v of vdsat leaves room at 1.48 v, ff_hot
xmi2 sb pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xmi1
xrth sa sb vss sky130_fd_pr__res_high_po w=0.35 l=310 $ about 290 kohm: a dac unit of about 6 na moved from sb to sa moves the trip point by 2 mv, 0.1 fc
xmc1 d1 out sa sa sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 60 um2 for about 1.2 mv of offset; own well at its source, so out + vsg stays below vdd at 1.48 v
xmc2 d2 held sb sb sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmc1
* mirror load: at the trip point d1 sits at d2, so the mirror adds no offset; two lvt diodes across d1 and d2 stop d1 within
* about 0.3 v of d2, so the stage recovers within a microsecond of the trip point after a large pulse
xmc3 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2 and long: matched mirror, high gain at d1
xmc4 d1 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ d1 rises when out falls below the trip point
xmcl1 d1 d1 d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, off within 0.2 v of d2
xmcl2 d2 d2 d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp
xmc5 o2 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage at the mirror's density, so it trips with d1 at d2; small, for a light d1
xmc6 o2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.35 ua, the pair's current at balance
* output stage on vddd, so that a hit edge draws nothing from the channel's supplies (R25)
xmo1 ha o2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three inverters: a near-threshold o2 still gives a full swing
xmo2 ha o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xmo3 hitb ha vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hit's complement, for the gating
xmo4 hitb ha vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xmo5 hit hitb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hit drives one standard-cell input, the hysteresis switches and the gating
xmo6 hit hitb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half xmo5's width, for equal edges

* ---- threshold dac: each unit sinks about 6 na from sa when its bit is set, else from sb, so the pair's current does not move with the code
xmtf sa ndac vss vss sky130_fd_pr__nfet_01v8 w=132 l=8 nf=66 ad=19.14 as=19.72 pd=151.1 ps=155.7 $ 66 fixed units on sa: with the hysteresis unit, code 0 sits 4 mv (0.2 fc) below held
xmt0 nt0 ndac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold bit 0: 1 unit of w=2 l=8, 16 um2 each for under 0.02 fc of error at the code between
xtn0 sa t0 nt0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.25 ua
xtp0 sb t0 nt0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xtn
xmt1 nt1 ndac vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ threshold bit 1: 2 units
xtn1 sa t1 nt1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.25 ua
xtp1 sb t1 nt1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xtn
xmt2 nt2 ndac vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ threshold bit 2: 4 units
xtn2 sa t2 nt2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.25 ua
xtp2 sb t2 nt2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xtn
xmt3 nt3 ndac vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ threshold bit 3: 8 units
xtn3 sa t3 nt3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.25 ua
xtp3 sb t3 nt3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xtn
xmt4 nt4 ndac vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ threshold bit 4: 16 units
xtn4 sa t4 nt4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.25 ua
xtp4 sb t4 nt4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xtn
xmt5 nt5 ndac vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ threshold bit 5: 32 units
xtn5 sa t5 nt5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.25 ua
xtp5 sb t5 nt5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xtn
* hysteresis: one unit moves to sb while hit is high, so out must come back 2 mv (0.1 fc) above the trip point; below the lowest threshold
xmh nh ndac vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
xhn sb hit nh vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb while hit is high; minimum
xhp sa hit nh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa while hit is low; minimum
* offset trim: quarter units (w=1 l=16 on ndac, about 1.5 na) steered the same way: 0.5 mv a step, -31.75 to +31.75 mv;
* seven bits, since eight mismatch samples spread the offset of the pair, its sources and the dac over -16 to +10 steps
xmk0 nk0 ndac vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ offset bit 0: 1 quarter unit
xkn0 sa k0 nk0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.12 ua
xkp0 sb k0 nk0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xkn
xmk1 nk1 ndac vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ offset bit 1: 2 quarter units
xkn1 sa k1 nk1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.12 ua
xkp1 sb k1 nk1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xkn
xmk2 nk2 ndac vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ offset bit 2: 4 quarter units
xkn2 sa k2 nk2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.12 ua
xkp2 sb k2 nk2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xkn
xmk3 nk3 ndac vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ offset bit 3: 8 quarter units
xkn3 sa k3 nk3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.12 ua
xkp3 sb k3 nk3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xkn
xmk4 nk4 ndac vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ offset bit 4: 16 quarter units
xkn4 sa k4 nk4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.12 ua
xkp4 sb k4 nk4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xkn
xmk5 nk5 ndac vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ offset bit 5: 32 quarter units
xkn5 sa k5 nk5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.12 ua
xkp5 sb k5 nk5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xkn
xmk6 nk6 ndac vss vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14 $ offset bit 6: 64 quarter units
xkn6 sa k6 nk6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sa when set; minimum, it carries at most 0.12 ua
xkp6 sb k6 nk6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ to sb when clear; as xkn

* ---- rest-level holder: a passive rc low-pass of out, 3 mohm into 9.8 pf (29 us), so it has no offset to move with the rest level;
* its input is a transmission gate, opened while the input must not be seen (R19, R26, R30); 0.5 mohm beside it while tracking (5 us)
xhsn out conn hr vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input gate: its charge lands mostly on out, which the shaper drives
xhsp out connb hr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos half: out runs from 0.2 to 1.5 v
xrh hr held vss sky130_fd_pr__res_high_po w=0.35 l=3000 $ 3 mohm: 29 us with xchold, thirty peaking times; averages the pulse-free baseline
xfsn out fast hf vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast path, gated the same way
xfsp out fastb hf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos half, as xhsp
xrf hf held vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.5 mohm: 4.9 us with xchold while tracking
xchold held vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pf

* ---- gating on vddd: disconnected while hit is high and about 10 us after it falls, for at most about 100 us at a stretch
xmdp dl hitb vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dl to vddd while hit is high
xmdna dl vbd dn vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 13 na, two l=20 in series: dl falls to mid-rail about 10 us after hit falls
xmdnb dn vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second of the series pair
xcdl vss dl vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 140 ff of gate
xib1p dlb dl vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long inverters: dl and bt move slowly
xib1n dlb dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xib1p
xib2p busy dlb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xib1p
xib2n busy dlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xib1p
xmbp bt busy vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bound timer held at vddd while not busy
xmbna bt vbd bn vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 13 na
xmbnb bn vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second of the series pair
xcbt vss bt vss vss sky130_fd_pr__nfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1.3 pf: bt reaches mid-rail about 100 us into a busy stretch
xbb1p btb bt vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xib1p
xbb1n btb bt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xib1p
xbb2p bok btb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xib1p
xbb2n bok btb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as xib1p
* conn = not (busy and bok): the bound reconnects the input until the busy stretch ends
xcn1 conn busy vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xcn2 conn bok vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xcn3 conn busy cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xcn4 cn bok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xcbi1 connb conn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xcbi2 connb conn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
* fast = conn and track
xfn1 fastb conn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xfn2 fastb track vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xfn3 fastb conn fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xfn4 fn track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xfi1 fast fastb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xfi2 fast fastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device

cwout out vss 20f $ est. wire
cwheld held vss 10f $ est. wire
cwsa sa vss 10f $ est. wire
cwsb sb vss 10f $ est. wire
.ends ormex_disc
