* Stand-in with no DC solution: a node fed by a current that always grows

.subckt kelrail inp inn out ibias vdd vss gain2 ref
rbias ibias vss 20k
rinp inp vss 1meg
eout out vss inp vss 1
bnever vss never i=1u+1m*v(never,vss)*v(never,vss)
.ends kelrail
