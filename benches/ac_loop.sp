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

* loop opened at SENSE by double injection: a series source (SENSE = OUT + vinj) and a
* current source into OUT, one of them on in each AC run; benches/loop_gain.py combines
* the two runs, so that SENSE's own load is not read as loop gain.
* A 1e12 H probe left the sparse ordering, chosen at 0.1 Hz, too poorly conditioned for the
* upper decades, and the unwrapped phase jumped by 360 degrees.
vinj sense out dc 0 ac 1
iinj 0 out dc 0 ac 0

* each AC run keeps its operating point, which the checks read, so no op runs on its own
.option keepopinfo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "bench ac_loop" > loop_points.txt

* voltage run
ac dec 50 0.1 10g
wrdata loop_0_v.txt v(out) v(sense) i(vinj)
setplot previous
let cmnow = v(src)
echo "point 0 cm=$&cmnow load=20k" >> loop_points.txt
let dcerr = abs(v(out)-v(inp))
if dcerr gt 50m
  echo "ac_loop: OUT sits $&dcerr V away from INP"
  echo "refused OUT sits $&dcerr V away from INP" >> loop_points.txt
end

* current run
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 0.1 10g
wrdata loop_0_i.txt v(out) v(sense) i(vinj)
echo "done" >> loop_points.txt
.endc
.end
