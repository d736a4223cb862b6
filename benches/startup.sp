* kelrail start-up after a 10 us supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8 cmside=0 cmgap=0.1
.param follow={cmside<0?0:(cmside>0?1:0.5)}
.param shift={cmside<0?cmgap:(cmside>0?0-cmgap:0)}
* runs end 20 us after the ramp; the long run at ss_cold sets these two
.param runend=30u maxstep=20n
.csparam tstop={runend}
.csparam tmax={maxstep}

* supplies and bias current ramp together from zero; the DC values serve the
* operating point that gives the settled bias lines
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vbs vbs 0 dc {vdd} pwl(0 0 10u {vdd})
ib vbs ibias dc 5u pwl(0 0 10u 5u)

* the input follows the ramp where its common mode is taken from VDD
bin src 0 v=max({follow}*v(vdd)+{shift},0)
rin src inp 1k
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
cl out 0 2p
vfb out sense 0

.control
set num_threads=1
set broken = 0
set lines = ( vbp vcp vcn vbn vref vabp vabn )
let settled = vector(7)

* settled values of the bias lines from the operating point at full supply
optran 1 1 0 0 0 0
op
set found = "$&out"
strcmp missing "$found" ""
if $missing eq 0
  echo "startup: refused, no operating point at full supply without source stepping or the transient fallback"
  quit
end
set index = 0
foreach line $lines
  let value = v(xdut.$line)
  let const.settled[$index] = value
  echo "startup: $line settles at $&value V"
  let index = $index+1
  set index = $&index
end
destroy all

set tstop = $&tstop
set tmax = $&tmax
tran 5n $tstop 0 $tmax

* distance from each band in units of the band, 1 mV for OUT and 1% for each line
let worst = abs(v(out)-v(inp))/1m
set index = 0
foreach line $lines
  let target = const.settled[$index]
  let distance = abs(v(xdut.$line)-target)/(0.01*abs(target))
  let index = $index+1
  set index = $&index
  let worst = (worst+distance+abs(worst-distance))/2
  let final = distance[length(distance)-1]
  if final ge 1
    echo "startup: $line ends $&final percent of its settled value away from it"
    set broken = 1
  end
end
let final = abs(v(out)-v(inp))
let final = final[length(final)-1]
if final ge 1m
  echo "startup: OUT ends $&final V away from INP"
  set broken = 1
end

* the first point is pushed out of the band, so a run that ends inside every band
* always has a last entry
if $broken eq 0
  let marked = worst+2*(time le 0)
  let entering = -1
  meas tran entering when marked=1 cross=last
  let startup = (entering-10u)*1e6
  if entering le 0
    echo "startup: no entry into the bands was found"
  else
    echo "startup_us = $&startup"
  end
end

* supply, input, output and VREF for the datasheet plot
wrdata startup.txt v(vdd) v(inp) v(out) v(xdut.vref)
.endc
.end
