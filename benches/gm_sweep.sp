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

* ngspice starts every AC operating point from scratch, so the nodesets hold these
* nets at the last solution through the first iterations before Newton runs free
.param last_inp={cm} last_inn={cm} last_out={cm} last_ibias={cm} last_vbp={cm}
.param last_vcp={cm} last_vcn={cm} last_vbn={cm} last_vref={cm} last_vabp={cm}
.param last_vabn={cm} last_ndp={cm} last_ndn={cm} last_pdp={cm} last_pdn={cm}
.param last_gp={cm} last_gn={cm}
.nodeset v(inp)={last_inp} v(inn)={last_inn} v(out)={last_out} v(ibias)={last_ibias}
.nodeset v(vbp)={last_vbp} v(vcp)={last_vcp} v(vcn)={last_vcn} v(vbn)={last_vbn}
.nodeset v(vref)={last_vref} v(vabp)={last_vabp} v(vabn)={last_vabn}
.nodeset v(ndp)={last_ndp} v(ndn)={last_ndn} v(pdp)={last_pdp} v(pdn)={last_pdn}
.nodeset v(gp)={last_gp} v(gn)={last_gn}
* the AC analysis keeps its operating point as a plot of its own
.option keepopinfo

.control
set num_threads=1
set broken = 0

set frequency = $&frequency
set held = ( inp inn out ibias vbp vcp vcn vbn vref vabp vabn ndp ndn pdp pdn gp gn )

* common modes 20 mV apart from 0 V to VDD
let count = floor(supply/0.02+0.5)+1
set count = $&count
let cmv = vector($count)
let gmv = vector($count)
let ntv = vector($count)
let ptv = vector($count)
let lastv = vector(17)
let middlev = vector(17)

* from mid-supply down to 0 V, then from mid-supply up to VDD, so that no start
* is taken at a rail, where the output stage saturates
let middle = floor(count/2)
let index = middle
set step = 0
set renew = 1

repeat $count
  let cmnow = 0.02*index
  if cmnow gt supply
    let cmnow = supply
  end
  set cmnow = $&cmnow
  set at = $&index

  * start from the last solution; the reset that parses the deck again for new
  * nodesets costs about three AC points, so they are renewed every second point
  if $renew gt 1
    set position = 0
    foreach net $held
      let value = lastv[$position]
      alterparam last_$net = $&value
      let position = $position+1
      set position = $&position
    end
    reset
    set renew = 0
  end
  alter vin dc = $cmnow

  * Newton first, then gmin stepping from scratch where Newton misses (always at
  * the first point); never source stepping or the transient fallback
  optran 1 1 0 0 0 0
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

  * DC values from the analysis's own operating point
  setplot previous
  strcmp notop "$curplot" "op1"
  if $notop ne 0
    echo "gm_sweep: refused, the operating point at CM $cmnow V is in $curplot, not op1"
    quit
  end
  let follow = abs(v(out)-v(inp))
  if follow gt 50m
    echo "gm_sweep: OUT sits $&follow V away from INP at CM $cmnow V"
    set broken = 1
  end
  let ntail = i(vndp)+i(vndn)
  let ptail = i(vpdp)+i(vpdn)
  let solution = vector(17)
  set position = 0
  foreach net $held
    let solution[$position] = v($net)
    let position = $position+1
    set position = $&position
  end

  setplot const
  let cmv[$at] = $cmnow
  let gmv[$at] = $gmnow
  let ntv[$at] = op1.ntail
  let ptv[$at] = op1.ptail
  let lastv = op1.solution
  destroy all

  * next point; the upward leg starts again from mid-supply
  if $step eq 0
    let middlev = lastv
  end
  if index le middle
    let index = index-1
    if index lt 0
      let index = middle+1
      let lastv = middlev
      set renew = 1
    end
  else
    let index = index+1
  end
  let step = $step+1
  set step = $&step
  let renew = $renew+1
  set renew = $&renew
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
