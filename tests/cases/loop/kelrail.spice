* Linear stand-in for kelrail with a peaking output and a loaded SENSE (its port inn)

.subckt kelrail inp inn out ibias vdd vss gain2 ref
.param gm=1m r1=1meg c1=15.9p rout=300 lout=1u rs=100k cs=0.5p
rbias ibias vss 20k

* one pole, then an ideal buffer
g1 vss n1 inp inn {gm}
r1 n1 vss {r1}
c1 n1 vss {c1}
e2 drive vss n1 vss 1

* series resistance and inductance to OUT, which resonate with the load capacitor
rout drive mid {rout}
lout mid out {lout}

* the load on SENSE
rs inn vss {rs}
cs inn vss {cs}
.ends kelrail
