* kelrail VREF recovery after supply steps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8

* settled at 1.98 V, down to 1.62 V at 5 us and back up at 205 us, 1 us edges
vdd vdd 0 pwl(0 1.98 5u 1.98 6u 1.62 205u 1.62 206u 1.98 405u 1.98)
vbs vbs 0 1.98
ib vbs ibias 5u

* input held at mid-supply of the low supply
vin src 0 0.81
rin src inp 1k
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
cl out 0 2p
vfb out sense 0

.control
set num_threads=1
set broken = 0
save v(vdd) v(out) v(inp) v(xdut.vref) v(xdut.xbias.vrg) v(xdut.xbias.en)
tran 20n 405u 0 100n

* VREF against 1% of its unfiltered node, which settles within a microsecond of each edge
let deviation = abs(v(xdut.vref)-v(xdut.xbias.vrg))/v(xdut.xbias.vrg)
let downleft = -1
let upleft = -1
meas tran downleft when deviation=0.01 cross=last from=5u to=204u
meas tran upleft when deviation=0.01 cross=last from=205u to=405u
let downend = -1
let upend = -1
meas tran downend find deviation at=204u
meas tran upend find deviation at=405u
if downend lt 0 or upend lt 0
  echo "vref_step: VREF or its unfiltered node could not be read"
  set broken = 1
end
if downend ge 0.01
  echo "vref_step: VREF is still more than 1% from its unfiltered node 199 us after the step down"
  set broken = 1
end
if upend ge 0.01
  echo "vref_step: VREF is still more than 1% from its unfiltered node 200 us after the step up"
  set broken = 1
end

* a step that never leaves the band recovers at once
let down = 0
let up = 0
if downleft gt 0
  let down = (downleft-5u)*1e6
end
if upleft gt 0
  let up = (upleft-205u)*1e6
end
echo "vref_step: step down recovers in $&down us, step up in $&up us"

* the bypass must let go again before each next edge
let releasedown = -1
let releaseup = -1
meas tran releasedown when v(xdut.xbias.en)=0.8 fall=last from=5u to=204u
meas tran releaseup when v(xdut.xbias.en)=0.8 fall=last from=205u to=405u
let holddown = (releasedown-5u)*1e6
let holdup = (releaseup-205u)*1e6
echo "vref_step: the bypass lets go $&holddown us after the step down and $&holdup us after the step up"
let enddown = -1
let endup = -1
meas tran enddown find v(xdut.xbias.en) at=204u
meas tran endup find v(xdut.xbias.en) at=405u
if enddown lt -0.5 or endup lt -0.5
  echo "vref_step: the bypass enable could not be read"
  set broken = 1
end
if enddown gt 0.5 or endup gt 0.5
  echo "vref_step: the bypass is still on 200 us after a step"
  set broken = 1
end

* follower error once VREF is back
let follow = abs(v(out)-v(inp))
let worst = -1
meas tran worst max follow from=180u to=204u
let worst = worst*1e3
echo "vref_step: OUT - INP at most $&worst mV before the step up"

let recover = down
if up gt down
  let recover = up
end
if $broken eq 0
  echo "recover_us = $&recover"
end
.endc
.end
