* kelrail operating point near each rail
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8 cm=0.1
.csparam supply={vdd}
.option savecurrents

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 5u

* unity-gain buffer at CM 0.1 V, then at VDD - 0.1 V
vin src 0 {cm}
rin src inp 1k
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
cl out 0 2p
vfb out sense 0

.control
set num_threads=1
set width=1000

* no source stepping or transient fallback, as in the offset deck
optran 1 1 0 0 0 0

* show cuts device names to 21 characters, so display keeps the whole ones
op
set found = "$&out"
strcmp missing "$found" ""
if $missing eq 0
  echo "op: refused, no operating point at CM 0.1 V without source stepping or the transient fallback"
  quit
end
let follow = (v(out)-v(inp))*1e3
echo "op: at CM 0.1 V, OUT - INP is $&follow mV"
show m : id vds vdsat > op_low.txt
display > op_names.txt

* alterparam takes a number here: an expression of vdd fails once signoff has set vdd again
let top = supply-0.1
alterparam cm = $&top
reset
optran 1 1 0 0 0 0
op
set found = "$&out"
strcmp missing "$found" ""
if $missing eq 0
  echo "op: refused, no operating point at CM VDD - 0.1 V without source stepping or the transient fallback"
  quit
end
let follow = (v(out)-v(inp))*1e3
echo "op: at CM VDD - 0.1 V, OUT - INP is $&follow mV"
show m : id vds vdsat > op_high.txt
.endc
.end
