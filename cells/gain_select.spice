* kelrail feedback select for unity gain or gain of two

.subckt gain_select SENSE REF GAIN2 INN VDD VSS

* divider from SENSE to REF, always connected
* about 120 kOhm a side at tt, 22 kOhm for each 35 um of 0.35 um poly at ss and -40 C
xrtop SENSE MID VSS sky130_fd_pr__res_high_po_0p35 l=190
xrbot MID REF VSS sky130_fd_pr__res_high_po_0p35 l=190

* INN's own capacitance across the top resistor, so the divider adds no pole with it
xcmid SENSE MID sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* select inverter
xmsi G2B GAIN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsip G2B GAIN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unity gain: INN to SENSE, about 1 kOhm at ss, -40 C and mid-supply
xmtun INN G2B SENSE VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtup INN GAIN2 SENSE VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* gain of two: INN to the divider's midpoint
xmtgn INN GAIN2 MID VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtgp INN G2B MID VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wiring estimate
cwinn INN VSS 10f
cwmid MID VSS 10f

.ends gain_select
