* kelrail open-loop DC gain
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
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
cl out 0 2p

* loop broken by a series source, so SENSE = OUT + vinj; the select gate and the divider
* load SENSE far more lightly than OUT's own impedance, so -v(out)/v(sense) is the loop gain.
* A 1e12 H probe left the sparse ordering, chosen at 0.1 Hz, too poorly conditioned for the
* upper decades, and the unwrapped phase jumped by 360 degrees.
vinj sense out dc 0 ac 1

.control
set num_threads=1
set broken = 0
op
let dcerr = abs(v(out)-v(inp))
if dcerr gt 50m
  echo "ac_open: OUT sits $&dcerr V away from INP"
  set broken = 1
end

ac lin 1 0.1 0.1
let loop = -v(out)/v(sense)
let gain = db(loop)
if real(loop) le 0
  echo "ac_open: the loop gain at 0.1 Hz is not positive"
  set broken = 1
end

if $broken eq 0
  echo "gain_db = $&gain"
end
.endc
.end
