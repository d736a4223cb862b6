* kelrail output noise of the buffer and a lone poly resistor against 4kTR
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8
.csparam supply={vdd}
* output noise is integrated from 1 Hz to 1 GHz, far past the closed-loop
* bandwidth that the 2 pF sample sees
.param flow=1 fhigh=1g
.csparam lowfreq={flow}
.csparam highfreq={fhigh}

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 5u

* buffer at mid-supply; the 1 kOhm source is made silent, because its noise is
* the sensor's and not the buffer's
vin src 0 dc {vdd/2} ac 1
rin src inp 1k noisy=0
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
cl out 0 2p
vfb out sense 0

* lone poly resistor, fed 1 uA to read its value
xrlone rlone 0 0 sky130_fd_pr__res_high_po_0p35 l=190
ilone 0 rlone dc 1u ac 1

* temperature in kelvin as a node voltage, for 4kTR
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1meg noisy=0

.control
set num_threads=1
set broken = 0
set lowfreq = $&lowfreq
set highfreq = $&highfreq
set supply = $&supply

* operating point, without source stepping or the transient fallback
optran 1 1 0 0 0 0
op
set found = "$&out"
strcmp missing "$found" ""
if $missing eq 0
  echo "noise: refused, no operating point without source stepping or the transient fallback"
  quit
end
let dcerr = abs(v(out)-v(inp))
if dcerr gt 50m
  echo "noise: OUT sits $&dcerr V away from INP"
  set broken = 1
end
let rlone = v(rlone)/1u
let tkelvin = v(kelvin)
set rlone = $&rlone
set tkelvin = $&tkelvin
echo "noise: lone res_high_po_0p35 l=190 reads $rlone Ohm at $tkelvin K"

* lone resistor at 10 kHz, far below its own RC corner. A one-point sweep makes
* no totals plot, so the buffer's totals are noise3 and noise5.
noise v(rlone) ilone lin 1 10k 10k
setplot noise1
let ratio = onoise_spectrum^2/(4*1.380649e-23*$tkelvin*$rlone)
set ratio = $&ratio
if $ratio lt 1e-3
  echo "noise: the poly resistor is silent in .noise"
end

* unity-gain buffer, output noise at OUT
noise v(out) vin dec 20 $lowfreq $highfreq
setplot noise3
let unity = 1e6*onoise_total
set unity = $&unity

* gain of two around REF at mid-supply
alter vgain2 dc = $supply
op
let dcerr = abs(v(out)-v(inp))
if dcerr gt 50m
  echo "noise: with GAIN2 high OUT sits $&dcerr V away from INP and REF"
  set broken = 1
end
noise v(out) vin dec 20 $lowfreq $highfreq
setplot noise5
let gaintwo = 1e6*onoise_total
set gaintwo = $&gaintwo

if $broken eq 0
  echo "res_noise_ratio = $ratio"
  echo "noise_uv = $unity"
  echo "noise_gain2_uv = $gaintwo"
end
.endc
.end
