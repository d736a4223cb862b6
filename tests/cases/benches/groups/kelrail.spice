* Stand-in with gate-driven devices, for the offset table by device group

.subckt gatefet d g s b gm=1m
gchannel d s g s {gm}
.ends gatefet

.subckt kelrail inp inn out ibias vdd vss gain2 ref
rbias ibias vss 20k

* input pair and a matched pair of loads at a quarter of its gm
xin1 left inp vss vss gatefet gm=1m
xin2 right inn vss vss gatefet gm=1m
xload1 left bias vss vss gatefet gm=0.25m
xload2 right bias vss vss gatefet gm=0.25m
vbias bias vss 0.5
rleft left vss 1k
rright right vss 1k

* output: 1.5 mV input offset, gain 1e4 about mid-supply
bout out vss v=0.9+1e4*(v(right,left)-1.5m)

* inner nets of the buffer, which the offset deck holds in its transient's operating point
rvbp vbp vss 1meg
rvcp vcp vss 1meg
rvcn vcn vss 1meg
rvbn vbn vss 1meg
rvref vref vss 1meg
rvabp vabp vss 1meg
rvabn vabn vss 1meg
rndp ndp vss 1meg
rndn ndn vss 1meg
rpdp pdp vss 1meg
rpdn pdn vss 1meg
rgp gp vss 1meg
rgn gn vss 1meg
.ends kelrail
