* Behavioural stand-in for kelrail's VREF path, with figures that can be worked out by hand

.param rfilter=625k window=40m stuck=0

.subckt vrefgen vdd vss vref
bvrg vrg vss v=v(vdd,vss)-0.8
rfilter vrg vref {rfilter}
cfilter vref vss 3.2p
ben en vss v=max(0.5*(1+tanh((abs(v(vref,vrg))-{window})/0.1m)),{stuck})
bbypass vrg vref i=v(en,vss)*v(vrg,vref)*1m
.ends vrefgen

.subckt kelrail inp inn out ibias vdd vss gain2 ref
xbias vdd vss vref vrefgen
rbias ibias vss 20k
bout out vss v=v(inp,vss)
rinn inn vss 1meg
.ends kelrail
