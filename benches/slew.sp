* kelrail slew rate of both edges of a large step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8
.csparam supply={vdd}

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 5u

* 0.1 V to VDD - 0.1 V at 1 us and back at 6 us
vin src 0 pwl(0 0.1 1u 0.1 1.01u {vdd-0.1} 6u {vdd-0.1} 6.01u 0.1 11u 0.1)
rin src inp 1k
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
cl out 0 2p
vfb out sense 0

.control
set num_threads=1
set broken = 0
tran 1n 11u 0 2n

* 20% and 80% of each edge, between the output's own levels before it
let low = -1
let high = -1
meas tran low find v(out) at=0.99u
meas tran high find v(out) at=5.99u
let span = high-low
let step = supply-0.2
if span lt 0.9*step
  echo "slew: OUT moves $&span V for a $&step V step"
  set broken = 1
end
let level20 = low+0.2*span
let level80 = low+0.8*span

* the levels lie between the output's own, so both edges cross them once the
* span check has passed
if $broken eq 0
  let rise20 = -1
  let rise80 = -1
  let fall80 = -1
  let fall20 = -1
  meas tran rise20 when v(out)=level20 rise=1 from=1u to=6u
  meas tran rise80 when v(out)=level80 rise=1 from=1u to=6u
  meas tran fall80 when v(out)=level80 fall=1 from=6u to=11u
  meas tran fall20 when v(out)=level20 fall=1 from=6u to=11u
  let rising = 0.6*span/(rise80-rise20)/1e6
  let falling = 0.6*span/(fall20-fall80)/1e6
  echo "slew: rising $&rising V/us, falling $&falling V/us"
  let slowest = rising
  if falling lt rising
    let slowest = falling
  end
  echo "slew_min_vus = $&slowest"
end
.endc
.end
