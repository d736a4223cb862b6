* Behavioural stand-in for kelrail with figures that can be worked out by hand

.subckt kelrail inp inn out ibias vdd vss gain2 ref
.param a0=10000 gbw=10e6 fp2=40e6 rout=500
.param vos=0.5m kcm=0.5m kgm=0.2 kload=0 vref=0.9
.param sr_rise=2 sr_fall=5
.param gap_high=30m gap_low=50m iq=123.4u
.param cps=15.9n tsu=1n dsu=50m
.param etop=0 ebot=0 eknee=30m kref=0.6 tref=1n
.param c1={1/(6.283185307179586*gbw)}
.param c2={1/(6.283185307179586*1k*fp2)}

* bias pin and supply current
rbias ibias vss 20k
iq vdd vss {iq}

* start-up delay: enabled once su is within dsu of VDD
bsu su0 vss v=v(vdd,vss)
rsu su0 su 1meg
csu su vss {tsu/1meg}
ben en vss v=0.5*(1+tanh(({dsu}-v(vdd,su))/0.2m))

* bias lines: VREF through an RC from the supply, the others follow it at once
bvrefin vrefin vss v={kref}*v(vdd,vss)
rvref vrefin vref 1meg
cvref vref vss {tref/1meg}
bvbp vbp vss v=0.55*v(vdd,vss)
bvcp vcp vss v=0.45*v(vdd,vss)
bvcn vcn vss v=0.35*v(vdd,vss)
bvbn vbn vss v=0.3*v(vdd,vss)
bvabp vabp vss v=0.5*v(vdd,vss)
bvabn vabn vss v=0.4*v(vdd,vss)

* supply injection, input referred
cps vdd ps {cps}
rps ps vss 1

* input stage with a slew-limited integrator
* gm is 1 S at 5 uA bias and mid-supply; kload is per mA of output current
* common mode held inside the supplies to keep Newton away from false roots;
* etop and ebot add an input offset that grows within about 0.15 V of a rail
bcm cm vss v=min(max((v(inp,vss)+v(inn,vss))/2,0),v(vdd,vss))
* drive current before the slew limit
bdrive drive vss v=v(en,vss)*v(ibias,vss)/0.1*(1+{kgm}*(v(cm,vss)-{vref})/{vref}+{kload}*1e3*sqrt(i(vsense)*i(vsense)+1e-18))*(v(inp,inn)-{vos}-{kcm}*(v(cm,vss)-{vref})-{etop}*exp(min((v(cm,vss)-v(vdd,vss)+0.15)/{eknee},5))+{ebot}*exp(min((0.15-v(cm,vss))/{eknee},5))+v(ps,vss))
* slew limit with a slight leak past it, so that Newton still sees the loop
bgm vss n1 i=min(max(v(drive,vss),-{sr_fall*1e6*c1}),{sr_rise*1e6*c1})+1e-4*v(drive,vss)
vref nref vss {vref}
r1 n1 nref {a0}
c1 n1 nref {c1}
bwind n1 vss i=max(v(n1,vss)-v(vdd,vss),0)-max(v(vss,n1),0)
bdis n1 vss i=(1-v(en,vss))*v(n1,vss)

* second pole
e2 m1 vss n1 vss 1
r2 m1 n2 1k
c2 n2 vss {c2}

* output clipped to the rails, with the same kind of leak
bout m3 vss v=min(max(v(n2,vss),{gap_low}),v(vdd,vss)-{gap_high})+1e-3*(v(n2,vss)-min(max(v(n2,vss),{gap_low}),v(vdd,vss)-{gap_high}))
rout m3 m4 {rout}
vsense m4 out 0

* inner nets of the buffer, which the offset deck holds in its transient's operating point
rndp ndp vss 1meg
rndn ndn vss 1meg
rpdp pdp vss 1meg
rpdn pdn vss 1meg
rgp gp vss 1meg
rgn gn vss 1meg
.ends kelrail
