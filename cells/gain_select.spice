* kelrail feedback select for unity gain or gain of two

.subckt gain_select SENSE REF GAIN2 INN VDD VSS

* divider from SENSE to REF, always connected
* 212 kOhm at ff and -40 C, where the sheet resistance is lowest
* Four equal 1.41/137 segments a side give both halves the same heads and let them be
* interleaved, and 770 um2 of poly a side leaves about 0.2% (3 sigma) of gain error.
xrtop1 SENSE T1 VSS sky130_fd_pr__res_high_po_1p41 l=137
xrtop2 T1 T2 VSS sky130_fd_pr__res_high_po_1p41 l=137
xrtop3 T2 T3 VSS sky130_fd_pr__res_high_po_1p41 l=137
xrtop4 T3 MID VSS sky130_fd_pr__res_high_po_1p41 l=137
xrbot1 MID B1 VSS sky130_fd_pr__res_high_po_1p41 l=137
xrbot2 B1 B2 VSS sky130_fd_pr__res_high_po_1p41 l=137
xrbot3 B2 B3 VSS sky130_fd_pr__res_high_po_1p41 l=137
xrbot4 B3 REF VSS sky130_fd_pr__res_high_po_1p41 l=137

* tap compensation across the top half, switched in with the gain of two
* 0.62 pF against 0.61 pF simulated on MID at tt (0.50 pF to 0.68 pF over corners and levels)
* bottom plate (c1) on SENSE, where its substrate capacitance does no harm
xcmid M2 SENSE sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
* 2.7 kOhm at ss and -40 C, a pole near 95 MHz with the MIM
xmtcn M2 GCN MID VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtcp M2 GCP MID VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* select buffer, one small gate on the static pin
* L = 0.5 keeps the through current low while GAIN2 passes mid-supply
xmsi G2B GAIN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsip G2B GAIN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb G2 G2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsbp G2 G2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate feeds, 100 kOhm each
* Above about 30 MHz the gates then follow their channels, so the switches add little load on
* SENSE. With stiff gate drive the unity-gain loop decks read the output's resonance near
* 100 MHz as a loop-gain peak over 0 dB.
xrgun G2B GUN VSS sky130_fd_pr__res_high_po_0p35 l=100
xrgup G2 GUP VSS sky130_fd_pr__res_high_po_0p35 l=100
xrggn G2 GGN VSS sky130_fd_pr__res_high_po_0p35 l=100
xrggp G2B GGP VSS sky130_fd_pr__res_high_po_0p35 l=100
xrgcn G2 GCN VSS sky130_fd_pr__res_high_po_0p35 l=100
xrgcp G2B GCP VSS sky130_fd_pr__res_high_po_0p35 l=100

* unity gain: SENSE to INN through two gates in series, 2.6 kOhm worst at ss and -40 C
* pfets at twice the nfet width, the lowest worst case for the area in a sweep at ss and -40 C
* With the gain of two, X is held at REF, so the inner gate sits 0.5 V past cut-off. A single
* off gate leaked 0.2 uA into the tap at ff and 125 C with OUT 0.1 V under VDD.
xmtun X GUN SENSE VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtup X GUP SENSE VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtuin INN GUN X VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtuip INN GUP X VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* X to REF, carries only the outer gate's leakage, 0.8 uA with 2 mV across at ff and 125 C
xmtsn X GGN REF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtsp X GGP REF VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain of two: MID to INN, 1.7 kOhm worst at ss and -40 C
xmtgn INN GGN MID VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtgp INN GGP MID VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wiring estimate
cwinn INN VSS 10f
cwmid MID VSS 10f
cwx X VSS 5f

.ends gain_select
