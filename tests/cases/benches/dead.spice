* Stand-in whose output never moves

.subckt kelrail inp inn out ibias vdd vss gain2 ref
rbias ibias vss 20k
rinp inp vss 1meg
rinn inn vss 1meg
rdead out vss 1k
.ends kelrail
