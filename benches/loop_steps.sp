* kelrail square-root loop and VREF bypass through a fast input step and supply steps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/input_core.spice
.include ../cells/summing.spice
.include ../cells/output_stage.spice

.param vdd=1.8
.csparam supply={vdd}

* Gear integration, because the trapezoidal rule rings on the currents read through
* the 0 V sources from one time point to the next while every node voltage is still
.option method=gear

* input from 0.4 V to VDD - 0.1 V through the handover and back, 10 ns edges; then the
* supply to 1.62 V and back. In the first 0.3 us after an edge the pairs also carry the
* charge of their common sources, so the loop's overshoot is taken after that
vdd vdd 0 pwl(0 {vdd} 25u {vdd} 26u 1.62 60u 1.62 61u 1.98 100u 1.98)
vbs vbs 0 {vdd}
ib vbs ibias 5u
vin src 0 pwl(0 0.4 2u 0.4 2.01u {vdd-0.1} 10u {vdd-0.1} 10.01u 0.4 18u 0.4 18.01u 0.81 100u 0.81)
rin src inp 1k

* the buffer from its blocks, with the four folding currents read through 0 V sources
xbias ibias vdd 0 vbp vcp vcn vbn vref vabp vabn bias
xcore inp out vdd 0 vbp vbn vref cndp cndn cpdp cpdn input_core
vndp ndp cndp 0
vndn ndn cndn 0
vpdp cpdp pdp 0
vpdn cpdn pdn 0
xsum vdd 0 ndp ndn pdp pdn vbp vcp vcn vabp vabn gp gn summing
xout vdd 0 gp gn ndn pdn out output_stage
cl out 0 2p

.control
set num_threads=1
set broken = 0
save v(inp) v(out) v(vdd) v(vref) v(xbias.vrg) i(vndp) i(vndn) i(vpdp) i(vpdn)
tran 5n 100u 0 20n

* tail currents as the pairs carry them
let ntail = (i(vndp)+i(vndn))*1e6
let ptail = (i(vpdp)+i(vpdn))*1e6
let total = ntail+ptail

* settled values before each edge
meas tran nlow find ntail at=1.99u
meas tran nhigh find ntail at=9.99u
meas tran plow find ptail at=1.99u
meas tran phigh find ptail at=9.99u
meas tran nedge max ntail from=2u to=2.3u
meas tran npeak max ntail from=2.3u to=10u
meas tran pedge max ptail from=10u to=10.3u
meas tran ppeak max ptail from=10.3u to=18u
meas tran totaldip min total from=2.3u to=10u
if nhigh le 1 or plow le 1
  echo "loop_steps: a tail is not carrying its current on either side of the handover"
  set broken = 1
end
let novershoot = 100*(npeak-nhigh)/nhigh
let povershoot = 100*(ppeak-plow)/plow
echo "loop_steps: N tail $&nlow uA below and $&nhigh uA above the handover, $&nedge uA at the edge, then at most $&npeak uA"
echo "loop_steps: P tail $&plow uA below and $&phigh uA above the handover, $&pedge uA at the falling edge, then at most $&ppeak uA"
echo "loop_steps: summed tails at least $&totaldip uA from 0.3 us after the rising edge"

* VREF through the supply steps, against its settled unfiltered node
let apart = v(vref)-v(xbias.vrg)
meas tran vrefsettled find v(xbias.vrg) at=59u
meas tran under min apart from=25u to=60u
meas tran over max apart from=60u to=100u
meas tran downend find apart at=59u
meas tran upend find apart at=99u
let vrefover = 1e3*over
let vrefunder = 1e3*under
echo "loop_steps: VREF from its unfiltered node between $&vrefunder mV and $&vrefover mV through the supply steps"
echo "loop_steps: VREF ends $&downend V and $&upend V from it"

* tails across the supply steps
meas tran nbefore find ntail at=24u
meas tran nmin min ntail from=25u to=100u
meas tran nmax max ntail from=25u to=100u
echo "loop_steps: N tail at mid-supply $&nbefore uA, from $&nmin uA to $&nmax uA through the supply steps"

settype notype ntail ptail total
wrdata loop_steps.txt v(inp) v(out) ntail ptail v(vdd) v(vref)
if $broken eq 0
  echo "n_overshoot_pct = $&novershoot"
  echo "p_overshoot_pct = $&povershoot"
  echo "vref_excursion_mv = $&vrefover"
end
.endc
.end
