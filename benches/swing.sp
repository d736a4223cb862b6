* kelrail output swing into 20 kOhm to mid-supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8 level={vdd/2}
.csparam supply={vdd}

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 5u

* input and load
vin src 0 {level}
rin src inp 1k
xdut inp inn out ibias vdd 0 kelrail
cl out 0 2p
rl out mid 20k
vmid mid 0 {vdd/2}
vfb out inn 0

.control
set num_threads=1
set broken = 0

* at mid-supply the buffer must follow its input
op
let dcerr = abs(v(out)-v(inp))
if dcerr gt 50m
  echo "swing: OUT sits $&dcerr V away from INP at mid-supply"
  set broken = 1
end

* alterparam takes a number here: an expression of vdd fails once signoff has set vdd again
alterparam level = $&supply
reset
op
let high = (v(vdd)-v(out))*1e3
set high = $&high

alterparam level = 0
reset
op
let low = v(out)*1e3
set low = $&low

if $broken eq 0
  echo "gap_high_mv = $high"
  echo "gap_low_mv = $low"
end
.endc
.end
