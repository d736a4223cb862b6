* Stand-in with one port too few

.subckt kelrail inp inn out vdd vss
rout out vss 1k
.ends kelrail
