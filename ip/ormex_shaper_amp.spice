.subckt ormex_shaper_amp inp inn out vdd vss vbs

* bias filter, keeps the diode's noise out of the output sink
xrf1 vbs rf1 vss sky130_fd_pr__res_high_po w=0.69 l=528.9 $ 4 x 250 kohm, with cbf a 40 khz corner
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.69 l=528.9
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.69 l=528.9
xrf4 rf3 vbf vss sky130_fd_pr__res_high_po w=0.69 l=528.9
xcbf vdd vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gate cap, lvt so it stays inverted at 1.62 v, 4 pF

* tail and output sink, mirrored from the 5 ua diode at vbs
xmt tail vbf vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 x diode, 40 ua: twice the pair's gm halves its noise
xm6 out vbf vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 x diode, 30 ua

* input pair
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ weak inversion for gm/id, area for 1/f in the pulse band
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58

* mirror load
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt keeps d1 high enough for the pair at 1.62 v; the pair's density
xm4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* class-a output
xm5 out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ weak inversion, low output impedance above crossover

* miller compensation
xrz d2 cz vss sky130_fd_pr__res_high_po w=0.69 l=4.40 $ 2.6 kohm moves the zero onto the output pole
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=63.03 l=63.03 $ 8 pF with twice the pair's gm keeps the crossover, so the pulse keeps its shape; bottom plate on out

* output load, narrows the output stage's noise band
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF

* estimated wire loads
cwd2 d2 vss 5f $ est. wire
cwout out vss 10f $ est. wire
.ends ormex_shaper_amp
