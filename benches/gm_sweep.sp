kelrail input core gm sweep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/input_core.spice

.param vdd=1.8

* supply and bias
vvdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias ibias vdd 0 vbp vcp vcn vbn vref vabp vabn bias
cvbp vbp 0 50f
cvcp vcp 0 50f
cvcn vcn 0 50f
cvabp vabp 0 50f
cvabn vabn 0 50f

* input drive, CM from vcm and the differential part from vdif
vcm cm 0 0
vdif dif 0 0.5m
einp sp cm dif 0 0.5
einn sn cm dif 0 -0.5
rinp sp inp 1k
rinn sn inn 1k

xcore inp inn vdd 0 vbp vbn vref ndp ndn pdp pdn input_core

* folding nodes held where the summing stage holds them
vndp ndp 0 {vdd-0.25}
vndn ndn 0 {vdd-0.25}
vpdp pdp 0 0.25
vpdn pdn 0 0.25

.control
set num_threads=1
op
let top = v(vdd)
set cmtop = $&top

* two DC sweeps at +-0.5 mV; their difference is the low-frequency gm at every CM
alter vdif dc=0.5m
dc vcm 0 $cmtop 0.02
alter vdif dc=-0.5m
dc vcm 0 $cmtop 0.02

* current out of NDN and NDP into the core, and out of the core into PDP and PDN
let out_hi = dc1.i(vndp) - dc1.i(vndn) + dc1.i(vpdp) - dc1.i(vpdn)
let out_lo = dc2.i(vndp) - dc2.i(vndn) + dc2.i(vpdp) - dc2.i(vpdn)
let gm = (out_hi - out_lo) / 1m

* figures
let gm_mean = mean(gm)
let gm_dev_pct = 100 * vecmax(abs(gm / gm_mean - 1))
let gm_mean_us = 1e6 * gm_mean
let gm_min_us = 1e6 * vecmin(gm)
let gm_max_us = 1e6 * vecmax(gm)
let ntail = -(dc1.i(vndp) + dc1.i(vndn))
let ptail = dc1.i(vpdp) + dc1.i(vpdn)
let in_tail_ua_cm0p1 = 1e6 * ntail[5]
echo "gm_dev_pct = $&gm_dev_pct"
echo "gm_mean_us = $&gm_mean_us"
echo "gm_min_us = $&gm_min_us"
echo "gm_max_us = $&gm_max_us"
echo "in_tail_ua_cm0p1 = $&in_tail_ua_cm0p1"

* curve for the plot: CM, gm, N-pair and P-pair currents
let gm_us = 1e6 * gm
let ntail_ua = 1e6 * ntail
let ptail_ua = 1e6 * ptail
settype notype gm_us ntail_ua ptail_ua
wrdata gm_sweep.txt gm_us ntail_ua ptail_ua
.endc
.end
