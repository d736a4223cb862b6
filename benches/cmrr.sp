* kelrail common-mode rejection from the offset spread over the input range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8
.csparam supply={vdd}

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 5u

* input and load
vin src 0 {vdd/2}
rin src inp 1k
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
cl out 0 2p

* DC servo: an ideal bench amplifier, limited to 0.1 V about the input, drives SENSE
* until OUT sits at VDD/2. Without the limit, some samples near the top rail fail
* to find an operating point, and with 1 V the sweep at CM 0.12 V found a false
* solution with SENSE 0.58 V below ground. A gain of 100 leaves OUT within vos/100 of
* mid-supply; a higher gain stalls the operating point of a 90 dB buffer.
vmid mid 0 {vdd/2}
bservo sense 0 v=v(src)+0.1*tanh(1e3*(v(out)-v(mid)))

.control
set num_threads=1
set broken = 0
let top = supply
set top = $&top
dc vin 0 $top 20m

let held = vecmax(abs(v(out)-v(mid)))
if held gt 1m
  echo "cmrr: the servo left OUT $&held V away from mid-supply"
  set broken = 1
end
let vos = v(inp)-v(sense)
let spread = vecmax(vos)-vecmin(vos)
let points = length(vos)
let lowest = vecmin(vos)*1e3
let highest = vecmax(vos)*1e3
echo "cmrr: $&points common modes, offset from $&lowest mV to $&highest mV"
let cmrr = 20*log10(supply/spread)
if $broken eq 0
  echo "cmrr_db = $&cmrr"
end
.endc
.end
