* a cut of the summing stage: two top sources on each side and one cascode
.subckt summing VDD VSS NDP NDN PDP PDN VBP VCP VCN VABP VABN GP GN
xmsl1 NDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsr1 NDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsr2 NDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmcpr GP CGR NDN VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6
.ends summing
