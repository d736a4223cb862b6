* kelrail class-AB output stage

.subckt output_stage VDD VSS GP GN NDN PDN OUT

* output pfet, 20 uA quiescent at 0.5 uA/um
* the density keeps GP 0.3 V under VDD at ff and 125 C, so the top cascode stays saturated
xmop1 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmop2 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmop3 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmop4 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output nfet, weak inversion so the class-AB loop fits 1.62 V at ss and -40 C
xmon1 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon2 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascoded Miller capacitors into the output-side folding nodes
xccp OUT NDN sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xccn OUT PDN sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* wiring estimate
cwout OUT VSS 20f

.ends output_stage
