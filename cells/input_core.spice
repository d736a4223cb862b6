* kelrail input core: complementary lvt pairs with square-root tail control

.subckt input_core INP INN VDD VSS VBP VBN VREF NDP NDN PDP PDN
* VBP is not used here; the folding sources in the summing block take it

* pfet unit line, 0.625 uA a finger
* pfet_01v8 w=20 l=4 at 31 nA/um is in weak inversion: 95% of its current at VSD 0.10 V, 98% at 0.15 V
xmnbias1 VPT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpbias1 VPT VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias2 VPT VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias3 VPT VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias4 VPT VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* P tail, M*Iref = 12.5 uA (M = 2.2, a = 1 from the gm sweep of the lvt pairs)
* 1600 um2 of tail against 800 um2 of replica: sigma(dI/I) estimated at 0.5% (5.9 mV um, gm/ID 20)
xmptail1 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail2 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail3 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail4 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail5 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail6 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail7 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail8 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail9 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail10 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail11 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail12 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail13 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail14 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail15 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail16 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail17 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail18 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail19 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmptail20 PCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail replica, half scale, drained through a half-scale switch replica
* it sits at the real tail's VSD whenever the switch carries the whole tail
xmprept1 RCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprept2 RCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprept3 RCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprept4 RCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprept5 RCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprept6 RCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprept7 RCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprept8 RCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprept9 RCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprept10 RCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprepsteer1 RSD VREF RCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmprepsteer2 RSD VREF RCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmprepsteer3 RSD VREF RCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmprepsteer4 RSD VREF RCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmprepsteer5 RSD VREF RCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* P pair, 120 um2 a device, well at VDD
* 240/0.5 keeps gm/ID near 22 and its gm flatter over CM than 120/1
xmpinp1 PDN INP PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinp2 PDN INP PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinp3 PDN INP PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinp4 PDN INP PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinp5 PDN INP PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinp6 PDN INP PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinp7 PDN INP PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinp8 PDN INP PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinn1 PDP INN PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinn2 PDP INN PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinn3 PDP INN PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinn4 PDP INN PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinn5 PDP INN PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinn6 PDP INN PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinn7 PDP INN PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpinn8 PDP INN PCS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* current switch, 0.104 uA/um at the full tail like its replicas
xmpsw1 SWD VREF PCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpsw2 SWD VREF PCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpsw3 SWD VREF PCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpsw4 SWD VREF PCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpsw5 SWD VREF PCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpsw6 SWD VREF PCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpsw7 SWD VREF PCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpsw8 SWD VREF PCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpsw9 SWD VREF PCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpsw10 SWD VREF PCS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* switch mirror, 2:1, cascoded so its output matches at any RSD
* 16 um2 fingers at W/L 4: sigma(dI/I) estimated at 0.8%, which moves the
* N tail by under 2% at the top, since the law's slope there is near -1.8 with a = 1;
* larger fingers left SWD too slow to follow the switch on a rising edge.
* At the top RSD carries almost nothing and sits near 0.32 V at ss and 125 C, so the
* mirror runs at low Vdsat under wide cascodes, and VCS leaves both 30 mV or more
xmpcsb1 VCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpcsb2 VCS VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmncsb VCS VCS VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmnswci1 SWD VCS SWX VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnswci2 SWD VCS SWX VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnswci3 SWD VCS SWX VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnswci4 SWD VCS SWX VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnswi1 SWX SWD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnswi2 SWX SWD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnswi3 SWX SWD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnswi4 SWX SWD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnswo1 SWY SWD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnswo2 SWY SWD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnswco1 RSD VCS SWY VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnswco2 RSD VCS SWY VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* P-pair current copy, IP/2 in the diode, IP/5 into the loop
* W/L 1 lifts RSD, the switch mirror's output, and still leaves the loop-side copy
* saturated at LS near 0.3 V; the small gate matters, because the diode must
* discharge through its own falling current when the switch takes the tail on a rising edge
xmnipd1 RSD RSD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnipd2 RSD RSD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnipd3 RSD RSD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnipd4 RSD RSD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnipd5 RSD RSD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnips1 LS RSD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnips2 LS RSD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low-Vdsat nfet line, 1.25 uA a finger
xmpnl1 VNL VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpnl2 VNL VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnnl VNL VNL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* translinear loop: VGS(A) + VGS(B) = VGS(C) + VGS(D)
* B and C are lvt with their sources both at LS, so their body effect cancels;
* A and D are nfet_01v8 at VSS, and the threshold step between the types lifts LS
* C carries IP/5 + a*Iref/5 and D carries IN/5 + a*Iref/5, with a*Iref/5 = 1.25 uA
xmpla1 LG1 VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpla2 LG1 VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpla3 LG1 VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpla4 LG1 VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmplb1 LG2 VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmplb2 LG2 VPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnla LG1 LG1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnlc VDD LG1 LS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnlb LG2 LG2 LS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmnld LQ LG2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* standing current of C, and the return of B's feed
xmnlsa LS VNL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnlsb LS VNL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loop output, copied twice
xmpq LQ LQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpqz NZ LQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpqw NW LQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* standing-current removal, with a small extra sink as the dead zone at the P end
xmnza NZ VNL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnzd NZ VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp at M*Iref/5 = 2.5 uA
* W gets the same copy less the same offset and 2.5 uA; its excess is shunted off NZ
xmnwa NW VNL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnwd NW VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnwm NW VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnex NW NW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnclamp NZ NW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N tail, 1:5 from the loop, up to 12.5 uA
* W/L 5 at 2.5 uA a finger keeps it in weak inversion, for the slow-cold handover where
* its VDS is near 0.3 V; L = 1 so that the loop's 2.5 uA can lift NZ within about 50 ns
xmntd NZ NZ VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmntail1 NCS NZ VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmntail2 NCS NZ VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmntail3 NCS NZ VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmntail4 NCS NZ VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmntail5 NCS NZ VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* N pair, 30 um2 a device
* 20/1.5 follows the P pair's gm within 4% for pair currents of 1 uA to 20 uA at tt
xmninp1 NDN INP NCS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmninp2 NDN INP NCS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmninp3 NDN INP NCS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmninp4 NDN INP NCS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmninn1 NDP INN NCS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmninn2 NDP INN NCS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmninn3 NDP INN NCS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmninn4 NDP INN NCS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends input_core
