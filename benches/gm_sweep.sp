* kelrail input gm against common mode, core loaded by the summing stage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/input_core.spice
.include ../cells/summing.spice
.include ../cells/output_stage.spice

.param vdd=1.8 cm={vdd/2}
.csparam supply={vdd}
* gm is read at 1 MHz, between the first stage's dominant pole and the UGF. Lower
* down, the core's output conductance times the folding nodes' swing takes up to
* half off the reading near a rail; a P pair close to triode (CM 0 at ff_hot)
* still loses 6% at 1 MHz
.param fgm=1meg
.csparam frequency={fgm}

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 5u

* the buffer from its blocks, with the four folding currents read through 0 V
* sources: NDP and NDN into the core, PDP and PDN out of it
xbias ibias vdd 0 vbp vcp vcn vbn vref vabp vabn bias
xcore inp inn vdd 0 vbp vbn vref cndp cndn cpdp cpdn input_core
vndp ndp cndp 0
vndn ndn cndn 0
vpdp cpdp pdp 0
vpdn cpdn pdn 0
xsum vdd 0 ndp ndn pdp pdn vbp vcp vcn vabp vabn gp gn summing
xout vdd 0 gp gn ndn pdn out output_stage
cl out 0 2p

* input at CM with +0.5 at AC, INN tied to OUT at DC and driven with -0.5 at AC;
* the loop stays closed at DC and open at AC
vin src 0 dc {cm} ac 0.5
rin src inp 1k
lfb out inn 1e12
cin inn inj 1
vinj inj 0 dc 0 ac 0.5 180

.control
set num_threads=1
set broken = 0

set frequency = $&frequency

* common modes 20 mV apart from 0 V to VDD
let count = floor(supply/0.02+0.5)+1
set count = $&count
let cmv = vector($count)
let gmv = vector($count)
let ntv = vector($count)
let ptv = vector($count)

* as in the offset deck, no source stepping or transient fallback
optran 1 1 0 0 0 0

* DC values at every point from one sweep, which starts each point from the last;
* only the AC analysis below solves each operating point again from scratch
set supply = $&supply
dc vin 0 $supply 0.02
let dcpoints = length(v(out))
if dcpoints ne count
  echo "gm_sweep: refused, the DC sweep stopped after $&dcpoints of $count points"
  quit
end
let dcfollow = abs(v(out)-v(inp))
let dcntail = i(vndp)+i(vndn)
let dcptail = i(vpdp)+i(vpdn)
set dcplot = $curplot
strcmp notfirst "$dcplot" "dc1"
if $notfirst ne 0
  echo "gm_sweep: refused, the DC sweep left its values in $dcplot, not dc1"
  quit
end
setplot const
let followv = dc1.dcfollow
let ntv = dc1.dcntail
let ptv = dc1.dcptail
destroy dc1

set index = 0
repeat $count
  let cmnow = 0.02*$index
  if cmnow gt supply
    let cmnow = supply
  end
  set cmnow = $&cmnow
  alter vin dc = $cmnow

  let follow = followv[$index]
  if follow gt 50m
    echo "gm_sweep: OUT sits $&follow V away from INP at CM $cmnow V"
    set broken = 1
  end

  ac lin 1 $frequency $frequency
  set found = "$&out"
  strcmp missing "$found" ""
  if $missing eq 0
    echo "gm_sweep: refused, no operating point at CM $cmnow V without source stepping or the transient fallback"
    quit
  end
  let differential = i(vndn)-i(vndp)+i(vpdp)-i(vpdn)
  let gmnow = real(differential/(v(inp)-v(inn)))
  set gmnow = $&gmnow

  setplot const
  let cmv[$index] = $cmnow
  let gmv[$index] = $gmnow
  destroy all
  let index = $index+1
  set index = $&index
end

* figures
let gm_mean = mean(gmv)
let gm_dev_pct = 100*vecmax(abs(gmv/gm_mean-1))
let gm_mean_us = 1e6*gm_mean
let gm_min_us = 1e6*vecmin(gmv)
let gm_max_us = 1e6*vecmax(gmv)
let in_tail_ua_cm0p1 = 1e6*ntv[5]
if gm_min_us le 0
  echo "gm_sweep: gm is not positive at every CM"
  set broken = 1
end
if $broken eq 0
  echo "gm_dev_pct = $&gm_dev_pct"
  echo "gm_mean_us = $&gm_mean_us"
  echo "gm_min_us = $&gm_min_us"
  echo "gm_max_us = $&gm_max_us"
  echo "in_tail_ua_cm0p1 = $&in_tail_ua_cm0p1"
end

* curve for the plot: CM, gm, N-pair and P-pair currents
setplot new
let cm = const.cmv
let gm_us = 1e6*const.gmv
let ntail_ua = 1e6*const.ntv
let ptail_ua = 1e6*const.ptv
settype notype gm_us ntail_ua ptail_ua
setscale cm
wrdata gm_sweep.txt gm_us ntail_ua ptail_ua
.endc
.end
