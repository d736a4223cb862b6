* kelrail loop gain, unity-gain frequency and phase margin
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
rl out mid 20k
vmid mid 0 {vdd/2}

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
  echo "ac_loop: OUT sits $&dcerr V away from INP"
  set broken = 1
end

ac dec 50 0.1 10g
let loop = -v(out)/v(sense)
let loopdb = db(loop)
let phase = cph(loop)*180/pi
let startphase = abs(phase[0])
if startphase gt 90
  echo "ac_loop: the loop gain starts with the wrong sign"
  set broken = 1
end

let crossing = -1
let phasecross = 0
meas ac crossing when loopdb=0 fall=last
if crossing gt 0
  meas ac phasecross find phase at=crossing
else
  echo "ac_loop: the loop gain never falls through 0 dB"
  set broken = 1
end
let ugf = crossing/1e6
let pm = 180+phasecross

if $broken eq 0
  echo "ugf_mhz = $&ugf"
  echo "pm_deg = $&pm"
end

* loop gain and phase for the datasheet plot
wrdata ac_loop.txt loopdb phase
.endc
.end
