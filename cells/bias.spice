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
xmpvrep1 VRG VRG VRX VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpvrep2 VRG VRG VRX VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnvref1 VRG VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* low-pass to the switch gates: 2.2 kHz at tt, 0.4 kHz at ss_cold, 4.1 kHz at ff_hot
* VREF therefore settles with a time constant of 40 us to 420 us after power-up.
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
* end of switch reference

.ends bias
