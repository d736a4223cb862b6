* Summing stand-in: folding nodes on 10 kOhm, their differences amplified 1000 times

.subckt summing VDD VSS NDP NDN PDP PDN VBP VCP VCN VABP VABN GP GN
btop top VSS v=v(VDD,VSS)-0.25
rndp NDP top 10k
rndn NDN top 10k
vbottom bottom VSS 0.25
rpdp PDP bottom 10k
rpdn PDN bottom 10k
bgp GP VSS v=min(max(v(VDD,VSS)/2+1000*(v(NDP,NDN)+v(PDP,PDN)),0),v(VDD,VSS))
rgn GN GP 1k
.ends summing
