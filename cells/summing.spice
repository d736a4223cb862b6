* kelrail folded-cascode summing stage

.subckt summing VDD VSS NDP NDN PDP PDN VBP VCP VCN VABP VABN GP GN

* top folding sources, 40 uA a side in eight 5 uA fingers
* pfet_01v8 30/4, 960 um^2 a side at gm/ID near 12: gm/gds near 1500 sets the first-stage gain;
* its 1.3 V source-gate voltage at ss and -40 C still leaves VBP 0.3 V above VSS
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

* top cascodes, L=1 for gm/gds near 70, 0.25 uA/um for a low saturation voltage when hot
xmcpl PL VCP NDP VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmcpr GP VCP NDN VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6

* floating class-AB pair, 20 uA each device in quiescence
* the pfet sits in its own well tied to its source
xmfpr GN VABP GP GP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmfnr GP VABN GN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica pair in the mirror branch, so both cascodes see the same drain voltage;
* its pfet is twice as wide because it carries the whole branch current
xmfpl NL VABP PL PL sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmfnl PL VABN NL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom cascodes, L=1 for gm/gds near 100, wide for a low saturation voltage when hot
xmcnl NL VCN PDP VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmcnr GN VCN PDN VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* bottom mirror, five 15/4 fingers a side
* 300 um^2 at gm/ID near 14 leaves 0.13 V of saturation voltage under PDP and PDN
xmml1 PDP NL VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmml2 PDP NL VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmml3 PDP NL VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmml4 PDP NL VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmml5 PDP NL VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmmr1 PDN NL VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmmr2 PDN NL VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmmr3 PDN NL VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmmr4 PDN NL VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmmr5 PDN NL VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* wiring estimates
cwpl PL VSS 10f
cwnl NL VSS 15f
cwgp GP VSS 10f
cwgn GN VSS 10f
cwndp NDP VSS 20f
cwndn NDN VSS 20f
cwpdp PDP VSS 20f
cwpdn PDN VSS 20f

.ends summing
