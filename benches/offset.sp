* kelrail input offset with the output servoed to mid-supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8 cmside=0 cmgap=0.1
.param cm={cmside<0?cmgap:(cmside>0?vdd-cmgap:vdd/2)}

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 5u

* input and load
vin src 0 {cm}
rin src inp 1k
xdut inp inn out ibias vdd 0 kelrail
cl out 0 2p

* DC servo: an ideal bench amplifier, limited to 1 V about the input, drives INN
* until OUT sits at VDD/2. Without the limit, some samples near the top rail fail
* to find an operating point. A gain of 100 leaves OUT within vos/100 of
* mid-supply; a higher gain stalls the operating point of a 90 dB buffer.
vmid mid 0 {vdd/2}
bservo inn 0 v={cm}+tanh(1e2*(v(out)-v(mid)))

.control
set num_threads=1
set broken = 0
op
let held = abs(v(out)-v(mid))
if held gt 1m
  echo "offset: the servo left OUT $&held V away from mid-supply"
  set broken = 1
end
if v(inn) lt -0.1 or v(inn) gt v(vdd)+0.1
  echo "offset: the servo drove INN outside the supplies"
  set broken = 1
end

let vos = (v(inp)-v(inn))*1e3
if $broken eq 0
  echo "vos_mv = $&vos"
end
.endc
.end
