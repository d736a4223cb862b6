* kelrail gain of two: step settling to 0.1 %
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8
.option reltol=1e-4

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 5u

* INP steps so that OUT goes from 0.3 V to 1.3 V at 1 us and back at 6 us, about REF = VDD/2
.param low={vdd/4+0.15} high={vdd/4+0.65}
vin src 0 pwl(0 {low} 1u {low} 1.01u {high} 6u {high} 6.01u {low} 11u {low})
rin src inp 1k
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 {vdd}
eref ref 0 vdd 0 0.5
cl out 0 2p
vfb out sense 0

.control
set num_threads=1
set broken = 0
tran 2n 11u 0 5n

* each edge against the output's own final value, 1 mV band
let highfinal = -1
let lowfinal = -1
meas tran highfinal find v(out) at=5.99u
meas tran lowfinal find v(out) at=11u
let risingerror = abs(v(out)-highfinal)
let fallingerror = abs(v(out)-lowfinal)

let risingleft = -1
let fallingleft = -1
meas tran risingleft when risingerror=1m cross=last from=1u to=5.99u
meas tran fallingleft when fallingerror=1m cross=last from=6u to=11u
if risingleft lt 0
  echo "g2_step: OUT never leaves the band of its high level"
  set broken = 1
end
if fallingleft lt 0
  echo "g2_step: OUT never leaves the band of its low level"
  set broken = 1
end
if abs(highfinal-lowfinal-1) gt 50m
  echo "g2_step: OUT moves $&highfinal V to $&lowfinal V for a 1 V step"
  set broken = 1
end

let rising = (risingleft-1u)*1e6
let falling = (fallingleft-6u)*1e6
echo "g2_step: rising edge $&rising us, falling edge $&falling us"
let settle = rising
if falling gt rising
  let settle = falling
end
if $broken eq 0
  echo "settle_us = $&settle"
end
.endc
.end
