* kelrail start-up after a 10 us supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8 cmside=0 cmgap=0.1
.param follow={cmside<0?0:(cmside>0?1:0.5)}
.param shift={cmside<0?cmgap:(cmside>0?0-cmgap:0)}

* supplies and bias current ramp together from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vbs vbs 0 pwl(0 0 10u {vdd})
ib vbs ibias pwl(0 0 10u 5u)

* the input follows the ramp where its common mode is taken from VDD
bin src 0 v=max({follow}*v(vdd)+{shift},0)
rin src inp 1k
xdut inp inn out ibias vdd 0 kelrail
cl out 0 2p
vfb out inn 0

.control
set num_threads=1
tran 10n 30u 0 20n uic

* the first point is pushed out of the band so that the last exit always exists
let error = abs(v(out)-v(inp))
let marked = error+(time le 0)
let final = error[length(error)-1]
let leaving = -1
meas tran leaving when marked=10m cross=last
let startup = (leaving-10u)*1e6
if startup lt 0
  let startup = 0
end

if final ge 10m
  echo "startup: OUT is still $&final V away from INP at 30 us"
else
  if leaving lt 0
    echo "startup: no exit from the 10 mV band was found"
  else
    echo "startup_us = $&startup"
  end
end
.endc
.end
