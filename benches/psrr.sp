* kelrail supply rejection at 10 kHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8

* supplies and bias, 1 V AC on VDD alone
vdd vdd 0 dc {vdd} ac 1
vbs vbs 0 {vdd}
ib vbs ibias 5u

* input held at mid-supply from ground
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
op
let dcerr = abs(v(out)-v(inp))
if dcerr gt 50m
  echo "psrr: OUT sits $&dcerr V away from INP"
  set broken = 1
end

ac lin 1 10k 10k
let psrr = -db(v(out)/v(vdd))
if $broken eq 0
  echo "psrr_db = $&psrr"
end
.endc
.end
