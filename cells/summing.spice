* kelrail folded-cascode summing stage

.subckt summing VDD VSS NDP NDN PDP PDN VBP VCP VCN VABP VABN GP GN

* top folding sources, 20 uA a side in eight 2.5 uA fingers
* pfet_01v8 30/4 at 0.083 uA/um keeps the saturation voltage near 0.12 V at ff and 125 C;
* 960 um^2 a side for the offset budget
xmsl1 NDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsl2 NDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsl3 NDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsl4 NDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsl5 NDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsl6 NDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsl7 NDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsl8 NDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsr1 NDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsr2 NDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsr3 NDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsr4 NDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsr5 NDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsr6 NDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsr7 NDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsr8 NDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* top cascodes, regulated
* Each regulator is a single lvt pfet whose gate is the folding node, so it holds NDP and NDN
* one lvt source-gate voltage at 0.05 uA/um under VDD. That voltage tracks the output pfet's
* gate over the corners and splits its VSG between the source and the cascode.
* The regulators run at 1 uA on purpose: a faster one rings against the Miller capacitor on NDN.
xmcpl PL CGL NDP VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmcpr GP CGR NDN VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmrpl CGL NDP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmrpr CGR NDN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmrnl CGL VCP VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmrnr CGR VCP VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38

* floating class-AB pair, 10 uA each device in quiescence
* the pfet sits in its own well tied to its source
xmfpr GN VABP GP GP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfnr GP VABN GN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica pair in the mirror branch, so both cascodes see the same drain voltage;
* its pfet is twice as wide because it carries the whole branch current
xmfpl NL VABP PL PL sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmfnl PL VABN NL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom cascodes at 0.36 uA/um
* L = 2.5 rather than longer: a longer one costs phase margin at ff and 125 C through the PDN pole
xmcnl NL VCN PDP VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=2.5 ad=16.24 as=16.24 pd=112.58 ps=112.58
xmcnr GN VCN PDN VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=2.5 ad=16.24 as=16.24 pd=112.58 ps=112.58

* bottom mirror, five 30/2 fingers a side
* 300 um^2 at L = 2 keeps the saturation voltage near 0.09 V at ff and 125 C,
* so PDP and PDN can sit under 0.2 V and leave the P pair its headroom at CM 0
xmml1 PDP NL VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmml2 PDP NL VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmml3 PDP NL VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmml4 PDP NL VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmml5 PDP NL VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmmr1 PDN NL VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmmr2 PDN NL VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmmr3 PDN NL VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmmr4 PDN NL VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmmr5 PDN NL VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* replica bypass, 1.8 pF from PL to NL
* With the N pair alone (CM near VDD) the replica pfet carries under 5 uA at ff and 125 C,
* so PL swings hard and the mirrored half of the signal reaches NL late. The capacitor
* carries that half past the replica pair. A smaller one costs UGF at ss and 125 C.
* GP and GN have no capacitor between them: one there costs phase margin at the same point.
xcpn PL NL sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wiring estimates
cwpl PL VSS 10f
cwnl NL VSS 15f
cwgp GP VSS 10f
cwcgl CGL VSS 10f
cwcgr CGR VSS 10f
cwgn GN VSS 10f
cwndp NDP VSS 20f
cwndn NDN VSS 20f
cwpdp PDP VSS 20f
cwpdn PDN VSS 20f

.ends summing
