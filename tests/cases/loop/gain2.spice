* Linear stand-in for kelrail in gain of two: INN on the tap of a divider from SENSE to REF

.subckt kelrail inp sense out ibias vdd vss gain2 ref
.param gm=1m r1=10meg c1=31.8p rout=500 rdiv=200k
rbias ibias vss 20k

* divider, tap buffered to INN
rtop sense tap {rdiv/2}
rbot tap ref {rdiv/2}
einn inn vss tap vss 1

* one pole, then an ideal buffer behind the output resistance
g1 vss n1 inp inn {gm}
r1 n1 vss {r1}
c1 n1 vss {c1}
e2 drive vss n1 vss 1
rout drive out {rout}
.ends kelrail
