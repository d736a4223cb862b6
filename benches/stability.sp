* kelrail worst phase margin over common mode and load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8 cm=0.9 rload=20k
.csparam supply={vdd}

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
rl out mid {rload}
vmid mid 0 {vdd/2}

* loop broken by a series source, so SENSE = OUT + vinj; the select gate and the divider
* load SENSE far more lightly than OUT's own impedance, so -v(out)/v(sense) is the loop gain.
* A 1e12 H probe left the sparse ordering, chosen at 0.1 Hz, too poorly conditioned for the
* upper decades, and the unwrapped phase jumped by 360 degrees.
vinj sense out dc 0 ac 1

.control
set num_threads=1

* common modes 0.1 V apart from 0.1 V, and VDD - 0.1 V itself
let top = supply-0.1
let count = floor((top-0.1)/0.1+1e-6)+1
let last = 0.1+0.1*(count-1)
if top-last gt 1e-6
  let count = count+1
end
set count = $&count
set top = $&top
set pmmin = 1000
set broken = 0

* 1e12 Ohm stands for 2 pF alone
foreach load 1e12 20k
  set index = 0
  repeat $count
    let cmnow = 0.1+0.1*$index
    if cmnow gt $top
      let cmnow = $top
    end
    set cmnow = $&cmnow
    alterparam cm = $cmnow
    alterparam rload = $load
    reset

    op
    let dcerr = abs(v(out)-v(inp))
    set dcerr = $&dcerr

    ac dec 50 0.1 10g
    let loop = -v(out)/v(sense)
    let loopdb = db(loop)
    let phase = cph(loop)*180/pi
    let startphase = abs(phase[0])
    set startphase = $&startphase
    let crossing = -1
    let phasecross = 0
    meas ac crossing when loopdb=0 fall=last
    if crossing gt 0
      meas ac phasecross find phase at=crossing
    else
      echo "stability: the loop gain never falls through 0 dB at CM $cmnow V"
      set broken = 1
    end
    let ugf = crossing/1e6
    let pm = 180+phasecross
    set pm = $&pm
    echo "stability: CM $cmnow V, load $load Ohm, UGF $&ugf MHz, PM $pm deg"
    if $dcerr gt 50m
      echo "stability: OUT sits $dcerr V away from INP at CM $cmnow V"
      set broken = 1
    end
    if $startphase gt 90
      echo "stability: the loop gain starts with the wrong sign at CM $cmnow V"
      set broken = 1
    end
    if $pm lt $pmmin
      set pmmin = $pm
    end

    let index = $index+1
    set index = $&index
    destroy all
  end
end

if $broken eq 0
  echo "pm_min_deg = $pmmin"
end
.endc
.end
