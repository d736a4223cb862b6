* kelrail VREF under 10 kHz supply ripple
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8

* 20 mV peak at 10 kHz, half the bypass window
vdd vdd 0 dc {vdd} sin({vdd} 20m 10k)
vbs vbs 0 {vdd}
ib vbs ibias 5u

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
save v(vdd) v(out) v(inp) v(xdut.vref) v(xdut.xbias.vrg) v(xdut.xbias.en)
tran 100n 500u 0 500n

* the bypass must stay off, or VREF simply follows the supply
let fired = -1
meas tran fired max v(xdut.xbias.en) from=0 to=500u
if fired lt -0.5
  echo "vref_ripple: the bypass enable could not be read"
  set broken = 1
end
if fired gt 0.5
  echo "vref_ripple: the bypass turned on under ripple ($&fired V on its enable)"
  set broken = 1
end

* judged over the last three periods
let apart = abs(v(xdut.vref)-v(xdut.xbias.vrg))
let window = -1
let highest = -1
let lowest = -1
meas tran window max apart from=200u to=500u
meas tran highest max v(xdut.vref) from=200u to=500u
meas tran lowest min v(xdut.vref) from=200u to=500u
if window lt 0
  echo "vref_ripple: VREF or its unfiltered node could not be read"
  set broken = 1
end
let window = window*1e3
let ripple = (highest-lowest)*1e3
echo "vref_ripple: VREF moves $&ripple mV peak to peak"
let follow = abs(v(out)-v(inp))
let worst = -1
meas tran worst max follow from=200u to=500u
let worst = worst*1e3
echo "vref_ripple: OUT - INP at most $&worst mV"
if $broken eq 0
  echo "window_mv = $&window"
end
.endc
.end
