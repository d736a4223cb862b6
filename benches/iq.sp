* kelrail quiescent supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8

* supplies, with the bias current taken from a supply of its own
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
vfb out sense 0

.control
set num_threads=1
set broken = 0

* a transient, because a failed operating point would pass for a quiet one
tran 10n 5u
let supplied = 1
meas tran supplied avg i(vdd) from=4u to=5u
if supplied ge 0
  echo "iq: VDD delivers no current"
  set broken = 1
end
let dcerr = abs(v(out)[length(time)-1]-v(inp)[length(time)-1])
if dcerr gt 50m
  echo "iq: OUT ends $&dcerr V away from INP"
  set broken = 1
end

let iq = -supplied*1e6
if $broken eq 0
  echo "iq_ua = $&iq"
end
.endc
.end
