* Stand-in with kit devices for the operating-point report

.subckt kelrail inp inn out ibias vdd vss gain2 ref
eout out vss inp vss 1
xcore ibias inp vdd vss core_devices
.ends kelrail

.subckt core_devices ibias inp vdd vss
* N tail diode takes the whole bias current
xmntail1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica and tails, each a diode on a fixed sink
xmprep1 rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
irep rep vss 2u
xmptail1 tail1 tail1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
itail1 tail1 vss 3u
xmptail2 tail2 tail2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
itail2 tail2 vss 4u

* switch fully on, so in triode
xmpsw1 switched vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
iswitch switched vss 1u

* device whose drain sits on the input: out of saturation at CM 0.1 V only
xmnsense1 inp sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsense sense vss 0.8
.ends core_devices
