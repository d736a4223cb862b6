* kelrail bias distribution

.subckt bias IBIAS VDD VSS VBP VCP VCN VBN VREF VABP VABN

* nfet reference, 2.5 uA a finger at VBN
* L=2 keeps channel-length error small; 0.42 uA/um sits at gm/ID near 8
xmnref1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnref2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bias-line low-pass with the mirror gates
xrvbn IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 l=35

* pfet reference for the folding sources, 5 uA a finger at VBP
* same L and density as the top sources so the 8:2 ratio copies 40 uA
xmnbp1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbp2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbp3 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbp4 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmbp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=6 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmbp2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=6 ad=14.5 as=14.5 pd=100.6 ps=100.6

* top cascode gate
* the diode runs at the cascode's density; the triode device sets the source's VDS
xmcpt VCP VCP XCP VDD sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.5 ad=1.812 as=1.812 pd=13.08 ps=13.08
xmcpb XCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmncp1 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmncp2 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bottom cascode gate
xmpcn VCN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=6 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcnt VCN VCN XCN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcnb XCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38

* class-AB stacks at a quarter of the output devices' density ratio
xmpabn VABN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=6 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmabnf VABN VABN XABN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmabno XABN XABN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmabpo XABP XABP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
* (placeholder, replaced by the VREF generator)
xrvref VDD VREF VSS sky130_fd_pr__res_high_po_0p35 l=3.5
* end of switch reference

.ends bias
