* cdznte pixel for the benches: 3 pf, leakage ileak (1 na unless the deck sets it) with its shot noise
.subckt ormex_detector in vss params: ileak=1n
cdet in vss 3p
cwin in vss 50f $ est. wire from the bump to the core

* the leakage is a reverse-biased junction in saturation, so its noise is 2qI; area scales is to ileak
vback back vss -1
dleak back in dleak area={ileak/1n}
.model dleak d(is=1n n=1 xti=0 eg=0.001 cjo=0 bv=100)
.ends ormex_detector
