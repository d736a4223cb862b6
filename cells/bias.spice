* kelrail bias distribution

.subckt bias IBIAS VDD VSS VBP VCP VCN VBN VREF VABP VABN

* nfet reference, 2.5 uA a finger at VBN
* L=2 keeps channel-length error small; 0.42 uA/um sits near gm/ID 18
xmnref1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnref2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bias-line low-pass with the mirror gates
xrvbn IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 l=35

* pfet reference for the folding sources, 2.5 uA a finger at VBP
* same size and density as the top source fingers, so eight fingers copy 20 uA
xmnbp1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbp2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbp3 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbp4 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmbp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmbp2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmbp3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmbp4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* sink line for the top cascode regulators, a filtered copy of VBN
xrvcp VBN VCP VSS sky130_fd_pr__res_high_po_0p35 l=35

* bottom cascode gate
xmpcn VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmcnt VCN VCN XCN VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=2.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmcntri XCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58

* class-AB stacks, 5 uA each
* the output pfet is 14 times its replica and the output nfet 10 times its,
* which settles about 70 uA in the output stage at tt
xmpabn VABN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmabnf VABN VABN XABN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmabno XABN XABN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmabpo XABP XABP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.7 l=1 ad=3.103 as=3.103 pd=21.98 ps=21.98
xmabpf VABP VABP XABP XABP sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnabp1 VABP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnabp2 VABP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wiring estimates
cwvbp VBP VSS 10f
cwvcp VCP VSS 10f
cwvcn VCN VSS 10f
cwvabp VABP VSS 10f
cwvabn VABN VSS 10f
cwvbn VBN VSS 10f

* switch reference
* VREF = VDD - VSD(xmpvsat) - VSG(switch replica at the switch's full-tail density)
* xmpvsat shares the replica's gate, so it runs in triode at 0.17 V to 0.21 V over the corners,
* just above the 98% knee of the P tail
xmpvsat VRX VRG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpvrep1 VRWH VRG VRX VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpvrep2 VRWH VRG VRX VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnvref1 VRWL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bypass window edges, 2.5 uA through 16 kOhm each side of VRG gives about 40 mV
* the replica's drain sits one step above its gate, which leaves it saturated
xrvrwh VRWH VRG VSS sky130_fd_pr__res_high_po_0p35 l=15
xrvrwl VRG VRWL VSS sky130_fd_pr__res_high_po_0p35 l=15

* low-pass to the switch gates: 2.2 kHz at tt, 0.4 kHz at ss_cold, 4.1 kHz at ff_hot
* lvt pfets in triode with their well on VREF; a plain pfet_01v8 turns off at the ss VREF of 0.8 V
xmpvflt1 VRF1 VSS VRG VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt2 VRF2 VSS VRF1 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt3 VRF3 VSS VRF2 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt4 VRF4 VSS VRF3 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt5 VRF5 VSS VRF4 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt6 VRF6 VSS VRF5 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt7 VRF7 VSS VRF6 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt8 VRF8 VSS VRF7 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt9 VRF9 VSS VRF8 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt10 VRF10 VSS VRF9 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt11 VRF11 VSS VRF10 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt12 VRF12 VSS VRF11 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt13 VRF13 VSS VRF12 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt14 VRF14 VSS VRF13 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt15 VRF15 VSS VRF14 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpvflt16 VREF VSS VRF15 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* upper window comparator, VWH high while VREF sits above VRWH
* lvt pair at 1 uA so it still works with VREF near 0.8 V at ss and -40 C;
* lvt loads, because VREF reaches 1.6 V at ff and 125 C and the pair needs drain room there
xmwhr WHD VRWH WHT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwhs WHO VREF WHT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwhd WHD WHD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmwhm WHO WHD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmwht WHT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmwhg VWH WHO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwhl VWH VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* lower window comparator, VWL high while VREF sits below VRWL
xmwlr WLD VREF WLT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwls WLO VRWL WLT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwld WLD WLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmwlm WLO WLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmwlt WLT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmwlg VWL WLO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwll VWL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* hold: either comparator discharges HOLD, and a string of five long pfets on VBP
* recharges it at about 1.5 nA, so the bypass stays on for 45 us to 125 us after
* VREF comes back inside the window. The filter's own gate capacitance (about 1 pF)
* must settle through the chain before the bypass lets go, or VREF drops by up to
* 1% when it opens. HOLD starts discharged, so the bypass also acts from power-up.
xmhup1 HOLD VBP HU1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhup2 HU1 VBP HU2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhup3 HU2 VBP HU3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhup4 HU3 VBP HU4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhup5 HU4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhdh HOLD VWH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhdl HOLD VWL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchold HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* bias-valid detector, BNODE low once the IBIAS copy outruns the weak pull-up
xmbok BNODE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmbokp BNODE VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bypass enable, EN = HOLD low and bias valid
xmenp1 ENX HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenp2 EN BNODE ENX VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenn1 EN HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmenn2 EN BNODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmenbp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenbn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bypass gate around the low-pass
* lvt, because VREF sits near mid-gate drive for both devices at ss and -40 C
xmbyn VRG EN VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbyp VRG ENB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* end of switch reference

.ends bias
