* kelrail class-AB output stage

.subckt output_stage VDD VSS GP GN NDN PDN OUT

* output pfet, 20 uA quiescent at 0.13 uA/um
* weak inversion keeps it saturated 0.1 V from VDD, where the gain is measured;
* a wider device would leave less headroom for the top cascode when hot
xmop1 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmop2 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmop3 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmop4 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmop5 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmop6 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* output nfet, weak inversion for the gain near VSS and the class-AB window at ss and -40 C
xmon1 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon2 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon3 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon4 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon5 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon6 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascoded Miller capacitors into the output-side folding nodes, 1.12 pF each;
* 23.5 um keeps 55 degrees at ff and 125 C near VDD and 5 MHz with 20 kOhm there
xccp OUT NDN sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xccn OUT PDN sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5

* wiring estimate
cwout OUT VSS 20f

.ends output_stage
