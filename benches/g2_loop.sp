* kelrail gain of two: loop gain, closed-loop bandwidth and gain error
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8 input=0.9 rload=20k
.csparam supply={vdd}

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 5u

* input and load, GAIN2 high and REF at mid-supply
vin src 0 dc {input} ac 0
rin src inp 1k
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 {vdd}
eref ref 0 vdd 0 0.5
cl out 0 2p
rl out mid {rload}
vmid mid 0 {vdd/2}

* loop opened at SENSE by double injection, as in the unity-gain loop deck; benches/loop_gain.py
* combines the two AC runs of each point. With both injections off the loop is closed for the
* closed-loop response.
vinj sense out dc 0 ac 1
iinj 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set broken = 0
echo "bench g2_loop" > loop_points.txt
set point = 0

* OUT at 0.1 V, VDD/2 and VDD - 0.1 V, so INP = REF + (OUT - REF)/2
let reference = supply/2
let high = supply-0.1
set levels = ( 0.1 $&reference $&high )
set reference = $&reference

set bwmin = 1000
set errworst = 0
set errsigned = 0

* no source stepping or transient fallback, as in the offset deck
optran 1 1 0 0 0 0

* 1e12 Ohm stands for 2 pF alone
foreach load 1e12 20k
  set index = 0
  foreach target $levels
    let drive = $reference+($target - $reference)/2
    set drive = $&drive
    alterparam input = $drive
    alterparam rload = $load
    reset

    echo "point $point out=$target load=$load" >> loop_points.txt
    op
    set found = "$&out"
    strcmp missing "$found" ""
    if $missing eq 0
      echo "g2_loop: refused, no operating point at OUT $target V, load $load Ohm"
      echo "refused no operating point at OUT $target V, load $load Ohm" >> loop_points.txt
      set broken = 1
      let point = $point+1
      set point = $&point
      break
    end
    let outnow = v(out)
    let inpnow = v(inp)
    set outnow = $&outnow
    set inpnow = $&inpnow
    let dcerr = abs(v(out)-$target)
    if dcerr gt 50m
      echo "g2_loop: OUT sits at $outnow V against $target V"
      echo "refused OUT sits at $outnow V against $target V, load $load Ohm" >> loop_points.txt
      set broken = 1
    end

    * loop gain, opened between OUT and SENSE: voltage run, then current run
    alter vinj acmag = 1
    alter iinj acmag = 0
    ac dec 50 0.1 10g
    wrdata loop_{$point}_v.txt v(out) v(sense) i(vinj) v(xdut.inn)
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 50 0.1 10g
    wrdata loop_{$point}_i.txt v(out) v(sense) i(vinj)

    * closed loop from INP to OUT
    alter iinj acmag = 0
    alter vin acmag = 1
    ac dec 20 1k 1g
    let closed = db(v(out)/v(inp))
    let lowgain = closed[0]
    let edge = lowgain-3
    let bandwidth = -1
    meas ac bandwidth when closed=edge fall=last
    if bandwidth le 0
      echo "g2_loop: the closed-loop gain never falls 3 dB at OUT $target V"
      echo "refused the closed-loop gain never falls 3 dB at OUT $target V, load $load Ohm" >> loop_points.txt
      set broken = 1
    end
    let bw = bandwidth/1e6
    let peak = vecmax(closed)-lowgain
    set bw = $&bw
    echo "g2_loop: OUT $outnow V, INP $inpnow V, load $load Ohm, bandwidth $bw MHz, peaking $&peak dB"

    strcmp unloaded "$load" "1e12"
    if $unloaded ne 0
      if $bw lt $bwmin
        set bwmin = $bw
      end
    end

    * DC gain over each span between output levels
    if $index gt 0
      let gain = ($outnow - $outlast)/($inpnow - $inplast)
      let error = (gain/2-1)*100
      echo "g2_loop: DC gain $&gain from OUT $outlast V to $outnow V, load $load Ohm, $&error %"
      if abs(error) gt $errworst
        let size = abs(error)
        set errworst = $&size
        set errsigned = $&error
      end
    end
    set outlast = $outnow
    set inplast = $inpnow

    let index = $index+1
    set index = $&index
    let point = $point+1
    set point = $&point
    destroy all
  end
end

if $broken eq 0
  echo "g2_loop: worst gain error $errsigned %"
  echo "bw_min_mhz = $bwmin"
  echo "gain_err_pct = $errworst"
end
echo "done" >> loop_points.txt
.endc
.end
