* kelrail class-AB output stage

.subckt output_stage VDD VSS GP GN NDN PDN OUT

* output pfet, 150/1, about 70 uA quiescent at tt
* the current, not a narrower device, gives the gate 0.33 V to 0.35 V under VDD at ff and 125 C,
* enough for the top source and cascode to stay saturated
xmop1 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmop2 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmop3 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmop4 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmop5 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmop6 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* output nfet, 60/0.5
* a wider one raises the gain at CM 0.1 V but costs UGF at VDD - 0.1 V with 20 kOhm
xmon1 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon2 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon3 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon4 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon5 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon6 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascoded Miller capacitors, 1.7 pF into NDN and 0.3 pF into PDN
* Most of the capacitance returns through the regulated top cascode, which gives the phase
* margin at ff and 125 C with the N pair. All of it on PDN rings on a rising step at ss and 125 C.
xccp OUT NDN sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xccn OUT PDN sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* wiring estimate
cwout OUT VSS 20f

.ends output_stage
