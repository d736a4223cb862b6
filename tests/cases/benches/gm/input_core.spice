* Input-core stand-in whose total gm against CM is worked out by hand

.subckt input_core INP INN VDD VSS VBP VBN VREF NDP NDN PDP PDN
.param gm0=100u kgm1=0.1 kgm2=0 itail=10u

* CM held inside the supplies; the N pair's share falls linearly from 1 at VSS to 0 at VDD
bcm cm VSS v=min(max((v(INP,VSS)+v(INN,VSS))/2,0),v(VDD,VSS))
bshare share VSS v=1-v(cm,VSS)/v(VDD,VSS)
bgm gm VSS v={gm0}*(1+{kgm1}*(v(cm,VSS)-0.9)+{kgm2}*(v(cm,VSS)-0.9)*(v(cm,VSS)-0.9))

* N pair sinks from NDP and NDN, P pair sources into PDP and PDN
bndn NDN VSS i=v(share,VSS)*({itail}/2+0.5*v(gm,VSS)*v(INP,INN))
bndp NDP VSS i=v(share,VSS)*({itail}/2-0.5*v(gm,VSS)*v(INP,INN))
bpdp VDD PDP i=(1-v(share,VSS))*({itail}/2+0.5*v(gm,VSS)*v(INP,INN))
bpdn VDD PDN i=(1-v(share,VSS))*({itail}/2-0.5*v(gm,VSS)*v(INP,INN))
.ends input_core
