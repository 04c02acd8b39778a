.subckt ormex_inj in tp inj_en vinj_hi vinj_lo vdd vss

* test charge: two of cf's base cells in series, 63 ff, so the charge tracks cf over the cap corners
* and the input carries half the capacitance of one cell; 317 mv for 20 fc
xcinj1 in cm sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 $ 126 ff
xcinj2 cm plate sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 $ 126 ff

* cm's dc level: an off device's junction and channel to vinj_hi, femtoamps that carry no signal
* without it cm touches only capacitors and has no operating point
xmcm cm vdd vinj_hi vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate at vdd keeps it off; cm only falls below vinj_hi, so its junction stays reverse biased

* strobe: sw falls while tp and inj_en are both high
* with inj_en low xpen holds sw at vdd, so tp's edges stay off the plate
xptp sw tp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic; l=8 softens sw's rise to about 40 ns
xpen sw inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xptp
xntp sw tp nx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall: the charge arrives within about 0.1 us
xnen nx inj_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb swb sw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic
xnb swb sw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic

* plate switches, pmos so that vinj_lo near vinj_hi passes at any supply
* wells at vinj_hi, the highest level on either side
xsp plate sw vinj_lo vinj_hi sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 16 kohm, 30 ns on the 2 pf plate; l=0.5 for low leakage hot at 1.62 v
xsd plate swb plate vinj_hi sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.5 ad=0.08 as=0.08 pd=0.84 ps=0.84 $ dummy on swb: takes back xsp's channel charge as tp falls; half junctions, its two ends share the plate
xsm mid sw vinj_lo vinj_hi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls mid down with the plate over about 10 us, so the return starts from zero current; weak, so it draws little through vinj_lo

* plate and mid hold
xchold plate vss sky130_fd_pr__cap_mim_m3_1 w=30.4 l=30.4 $ 1.87 pf: with cinj and wire 2 pf, dilutes what is left of the switch's kick
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pf

* plate return: two rc sections of long pmos chains in triode, gates at vss
* mid returns first and the plate follows it, so the current into in rises and falls smoothly
* and peaks at about 4 q / t instead of 7 q / t for one section ending at the same time
xma1 mid vss a1 vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 48 squares each, 2.2 mohm at tt (1.8 to 2.5 over the corners): 22 mohm on 2 pf
xma2 a1 vss a2 vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xma3 a2 vss a3 vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xma4 a3 vss a4 vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xma5 a4 vss a5 vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xma6 a5 vss a6 vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xma7 a6 vss a7 vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xma8 a7 vss a8 vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xma9 a8 vss a9 vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xma10 a9 vss plate vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb1 vinj_hi vss b1 vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 6.6 mohm on 8 pf
xmb2 b1 vss b2 vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb3 b2 vss mid vinj_hi sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cwplate plate vss 5f $ est. wire
cwcm cm vss 1f $ est. wire
cwmid mid vss 5f $ est. wire
cwsw sw vss 3f $ est. wire
cwswb swb vss 2f $ est. wire
.ends ormex_inj
