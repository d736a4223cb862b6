* kelrail output swing into 20 kOhm to mid-supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8 target={vdd}
.csparam supply={vdd}
.option reltol=1e-5

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 5u

* input held at mid-supply for 20 us, then a slow ramp out to one rail; a DC
* sweep of the whole buffer can stall near the rails, a transient does not
vin src 0 pwl(0 {vdd/2} 20u {vdd/2} 1.02m {target})
rin src inp 1k
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
cl out 0 2p
rl out mid 20k
vmid mid 0 {vdd/2}
vfb out sense 0

.control
set num_threads=1
set broken = 0
let band = 1.6m

* once to VDD, once to VSS; alterparam takes numbers, because an expression
* of vdd fails once signoff has set vdd again
foreach rail high low
  strcmp other "$rail" "high"
  if $other eq 0
    alterparam target = $&supply
  else
    alterparam target = 0
  end
  reset
  tran 100n 1.02m 0 1u

  * OUT - INP at mid-supply, from the end of the hold
  let follow = v(out)-v(inp)
  let midoffset = 0
  meas tran midoffset avg follow from=15u to=20u
  if abs(midoffset) gt 50m
    echo "swing: OUT sits $&midoffset V away from INP at mid-supply"
    set broken = 1
  end
  let outside = abs(follow-midoffset)-band
  let last = length(outside)-1

  * searched in from the rail: the last time OUT - INP leaves the band, which
  * exists whenever the ramp ends outside it, because the band holds at its start
  if outside[last] le 0
    let reached = v(out)[last]
    echo "swing: OUT - INP stays within the band up to the end of the ramp"
  else
    let leaving = -1
    meas tran leaving when outside=0 cross=last from=20u to=1.02m
    let reached = 0
    meas tran reached find v(out) at=leaving
  end
  if $other eq 0
    let gap = (supply-reached)*1e3
  else
    let gap = reached*1e3
  end
  set gap_$rail = $&gap
  let mid_mv = midoffset*1e3
  echo "swing: toward the $rail rail, OUT - INP is $&mid_mv mV at mid-supply, band left at OUT $&reached V"
  destroy all
end

if $broken eq 0
  echo "gap_high_mv = $gap_high"
  echo "gap_low_mv = $gap_low"
end
.endc
.end
