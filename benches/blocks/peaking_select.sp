peaking select block bench
* the shaper network at peaking code 0, where both switches of each chain conduct and each chain is shortest,
* around its own amplifier with csa held above vref; on-resistances from the switches' gds at the operating point.
* vref comes from the channel's own bias block, because the switches' drive is vref itself

.param pcode=0
vdd vdd 0 {vdd}
vddi vddi 0 {vdd}

* bias block at the bench's 10 ua
giref iref 0 vdd 0 {10u/vdd}
rref iref 0 10meg
xbias vdd vddi 0 iref vbp vcp vcn vbn vbs vref irst vbf vbd ormex_bias

* csa held above vref, mf stand-in at code 8 sets vg for 1 na
vcsa csa vref 0.12
xmf csa vg vg vdd sky130_fd_pr__pfet_01v8 w=29 l=1.2 nf=58 ad=4.205 as=4.35 pd=45.82 ps=47.4
ileak vg 0 1n

* peaking code, each pin through 1 kohm
vp1 p1s 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vp0 p0s 0 {vdd*(pcode-2*floor(pcode/2))}
rp1 p1s p1 1k
rp0 p0s p0 1k

xnet csa vg inn out vdd 0 p1 p0 ormex_shaper_net
xamp vref inn out vdd 0 vbs ormex_shaper_amp
cload out 0 1p

.control
set num_threads=1
save xnet.x vref inn out @m.xnet.xmpz1.msky130_fd_pr__pfet_01v8[id] @m.xnet.xmpz2.msky130_fd_pr__pfet_01v8[id]
+ @m.xnet.xsd1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xnet.xsd0.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xnet.xsi1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xnet.xsi0.msky130_fd_pr__pfet_01v8_lvt[gds]
op

* the chains carry mpz's current alone, so each chain's resistance is its drop over that current
let ichain = abs(@m.xnet.xmpz1.msky130_fd_pr__pfet_01v8[id] + @m.xnet.xmpz2.msky130_fd_pr__pfet_01v8[id])
let rd_kohm = 1e-3*(v(xnet.x) - v(inn))/ichain
let ri_kohm = 1e-3*(v(inn) - v(out))/ichain
let ron_d1_pct = 0.1/@m.xnet.xsd1.msky130_fd_pr__pfet_01v8_lvt[gds]/rd_kohm
let ron_d0_pct = 0.1/@m.xnet.xsd0.msky130_fd_pr__pfet_01v8_lvt[gds]/rd_kohm
let ron_i1_pct = 0.1/@m.xnet.xsi1.msky130_fd_pr__pfet_01v8_lvt[gds]/ri_kohm
let ron_i0_pct = 0.1/@m.xnet.xsi0.msky130_fd_pr__pfet_01v8_lvt[gds]/ri_kohm
let vref_v = v(vref)
let inn_v = v(inn)
let ichain_na = 1e9*ichain
echo "vref_v = $&vref_v"
echo "inn_v = $&inn_v"
echo "ichain_na = $&ichain_na"
echo "rd_kohm = $&rd_kohm"
echo "ri_kohm = $&ri_kohm"
echo "ron_d1_pct = $&ron_d1_pct"
echo "ron_d0_pct = $&ron_d0_pct"
echo "ron_i1_pct = $&ron_i1_pct"
echo "ron_i0_pct = $&ron_i0_pct"
.endc
.end
