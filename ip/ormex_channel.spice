.subckt ormex_channel in out hit tp inj_en vinj_hi vinj_lo iref g3 g2 g1 g0 r2 r1 r0 p1 p0 track t5 t4 t3 t2 t1 t0 k6 k5 k4 k3 k2 k1 k0 s4 s3 s2 s1 s0 vdd vddi vddd vss
xbias vdd vddi vss iref vbp vcp vcn vbn vbs vref irst vbf vbd ormex_bias
xcsa in csa vdd vddi vss vbp vcp vcn vbn vbf ormex_csa
xreset in csa vg vdd vss irst vref g3 g2 g1 g0 r2 r1 r0 ormex_reset
xinj in tp inj_en vinj_hi vinj_lo vdd vss ormex_inj
xnet csa vg inn out vdd vss p1 p0 ormex_shaper_net
xamp vref inn out vdd vss vbs ormex_shaper_amp
xdisc out hit vdd vddd vss vbd track t5 t4 t3 t2 t1 t0 k6 k5 k4 k3 k2 k1 k0 s4 s3 s2 s1 s0 ormex_disc
.ends ormex_channel
