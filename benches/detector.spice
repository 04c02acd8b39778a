* cdznte pixel for the benches: 3 pf, 1 na leakage with its shot noise
.subckt ormex_detector in vss
cdet in vss 3p
cwin in vss 50f $ est. wire from the bump to the core

* the leakage is a reverse-biased junction in saturation, so its noise is 2qI
vback back vss -1
dleak back in dleak
.model dleak d(is=1n n=1 xti=0 eg=0.001 cjo=0 bv=100)
.ends ormex_detector
