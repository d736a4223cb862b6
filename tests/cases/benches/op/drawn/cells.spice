* core, extracted by Magic
.subckt core INP INN VDD VSS TAIL OUTP OUTN
X0 OUTN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=0.5
X1 TAIL INP OUTN VDD sky130_fd_pr__pfet_01v8_lvt ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=0.5
X2 OUTN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=0.5
X3 TAIL INP OUTN VDD sky130_fd_pr__pfet_01v8_lvt ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=0.5
X4 OUTP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=0.5
X5 nw vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X6 VSS vbn nw VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=2
X7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=0.5
C0 OUTN VSS 1.2f
.ends core
