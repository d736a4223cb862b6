* Stand-in with no DC solution: a node fed by a current that always grows

.subckt kelrail inp inn out ibias vdd vss gain2 ref
rbias ibias vss 20k
rinp inp vss 1meg
eout out vss inp vss 1
bnever vss never i=1u+1m*v(never,vss)*v(never,vss)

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
