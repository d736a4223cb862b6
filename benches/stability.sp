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

* loop opened at SENSE by double injection, as in the ac_loop deck; benches/loop_gain.py
* combines the two AC runs of each point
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
echo "bench stability" > loop_points.txt

* common modes 0.1 V apart from 0.1 V, and VDD - 0.1 V itself
let top = supply-0.1
let count = floor((top-0.1)/0.1+1e-6)+1
let last = 0.1+0.1*(count-1)
if top-last gt 1e-6
  let count = count+1
end

* VDD/2 joins the loop margin's points (0.1 V, VDD/2, VDD - 0.1 V) where it is off the
* grid, and then counts for no phase margin
let middle = supply/2
let steps = (middle-0.1)/0.1
let total = count
if abs(steps-floor(steps+0.5)) gt 1e-6
  let total = count+1
end
set count = $&count
set total = $&total
set top = $&top
set point = 0

* 1e12 Ohm stands for 2 pF alone
foreach load 1e12 20k
  set index = 0
  repeat $total
    let cmnow = 0.1+0.1*$index
    if cmnow gt $top
      let cmnow = $top
    end
    set roles = "pm"
    if $index ge $count
      let cmnow = middle
      set roles = "margin"
    end
    let nearest = abs(cmnow-0.1)
    if abs(cmnow-middle) lt nearest
      let nearest = abs(cmnow-middle)
    end
    if abs(cmnow-$top) lt nearest
      let nearest = abs(cmnow-$top)
    end
    if nearest lt 1e-6
      if $index lt $count
        set roles = "pm,margin"
      end
    end
    set cmnow = $&cmnow
    alterparam cm = $cmnow
    alterparam rload = $load
    reset
    echo "point $point cm=$cmnow load=$load for=$roles" >> loop_points.txt

    * voltage run
    alter vinj acmag = 1
    alter iinj acmag = 0
    ac dec 50 0.1 10g
    wrdata loop_{$point}_v.txt v(out) v(sense) i(vinj)
    setplot previous
    let dcerr = abs(v(out)-v(inp))
    set dcerr = $&dcerr
    if $dcerr gt 50m
      echo "stability: OUT sits $dcerr V away from INP at CM $cmnow V"
      echo "refused OUT sits $dcerr V away from INP at CM $cmnow V, load $load Ohm" >> loop_points.txt
    end

    * current run
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 50 0.1 10g
    wrdata loop_{$point}_i.txt v(out) v(sense) i(vinj)

    let index = $index+1
    set index = $&index
    let point = $point+1
    set point = $&point
    destroy all
  end
end
echo "done" >> loop_points.txt
.endc
.end
