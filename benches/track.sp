* kelrail unity-gain tracking of a slow triangle
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8
.option reltol=1e-4

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 5u

* 100 us triangle from 0.1 V to VDD - 0.1 V, judged from 25 us to 125 us
vin src 0 pwl(0 0.1 50u {vdd-0.1} 100u 0.1 150u {vdd-0.1})
rin src inp 1k
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
cl out 0 2p
vfb out sense 0

.control
set num_threads=1
tran 10n 125u 0 50n
let error = abs(v(out)-v(src))
let worst = -1
meas tran worst max error from=25u to=125u
let worst = worst*1e3
if worst ge 0
  echo "err_mv = $&worst"
end
.endc
.end
