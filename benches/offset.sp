* kelrail offset OUT - INP in unity gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kelrail.spice

.param vdd=1.8 cmside=0 cmgap=0.1
.param cm={cmside<0?cmgap:(cmside>0?vdd-cmgap:vdd/2)}
* OUT cannot cross a rail, so at CM 0 and CM VDD a 0.1 V source in the feedback
* path holds OUT 0.1 V inside the rail while both inputs sit on it
.param shift={cmside==0||cmgap>1e-6?0:(cmside<0?0.1:0-0.1)}
.csparam level={cm}
.csparam fbshift={shift}

* supplies and bias
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 5u

* input and load, SENSE = OUT - shift
vin src 0 {cm}
rin src inp 1k
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
cl out 0 2p
vfb out sense {shift}

* Newton's starting point at the ports
.nodeset v(inp)={cm} v(out)={cm} v(sense)={cm-shift}

* ngspice solves the transient's operating point again from scratch, so .ic holds
* these nets there at the values that op found, in two parts to keep every digit;
* .ic acts in that operating point alone, never in op
.param op_inp=0 op_out=0 op_sense=0 op_ibias=0 op_vbp=0 op_vcp=0 op_vcn=0 op_vbn=0
.param op_vref=0 op_vabp=0 op_vabn=0 op_ndp=0 op_ndn=0 op_pdp=0 op_pdn=0 op_gp=0
.param op_gn=0
.param fine_inp=0 fine_out=0 fine_sense=0 fine_ibias=0 fine_vbp=0 fine_vcp=0
.param fine_vcn=0 fine_vbn=0 fine_vref=0 fine_vabp=0 fine_vabn=0 fine_ndp=0
.param fine_ndn=0 fine_pdp=0 fine_pdn=0 fine_gp=0 fine_gn=0
.ic v(inp)={op_inp+fine_inp} v(out)={op_out+fine_out} v(sense)={op_sense+fine_sense}
.ic v(ibias)={op_ibias+fine_ibias} v(xdut.vbp)={op_vbp+fine_vbp}
.ic v(xdut.vcp)={op_vcp+fine_vcp} v(xdut.vcn)={op_vcn+fine_vcn}
.ic v(xdut.vbn)={op_vbn+fine_vbn} v(xdut.vref)={op_vref+fine_vref}
.ic v(xdut.vabp)={op_vabp+fine_vabp} v(xdut.vabn)={op_vabn+fine_vabn}
.ic v(xdut.ndp)={op_ndp+fine_ndp} v(xdut.ndn)={op_ndn+fine_ndn}
.ic v(xdut.pdp)={op_pdp+fine_pdp} v(xdut.pdn)={op_pdn+fine_pdn}
.ic v(xdut.gp)={op_gp+fine_gp} v(xdut.gn)={op_gn+fine_gn}

.control
set num_threads=1

* Newton, then dynamic gmin stepping, which ends with a full Newton solve at
* the normal gmin. Source stepping and the transient fallback are off, because
* the fallback can stop short of the DC point and leave OUT millivolts from it.
optran 1 1 0 0 0 0
op
set found = "$&out"
strcmp missing "$found" ""
if $missing eq 0
  echo "offset: refused, no operating point at CM $&level V without source stepping or the transient fallback"
  quit
end
let vos = (v(out)-v(inp)-fbshift)*1e3
let fb = v(out)-v(sense)
set vosmv = $&vos
echo "offset: CM $&level V, OUT $&v(out) V, SENSE $&v(sense) V, feedback source $&fb V"

* a true, stable DC point stays put when a transient starts from it; the first
* steps can kick OUT by tens of microvolts and back, so the end is compared
foreach net inp out sense ibias
  let value = v($net)
  alterparam op_$net = $&value
  let fine = value - $&value
  alterparam fine_$net = $&fine
end
foreach net vbp vcp vcn vbn vref vabp vabn ndp ndn pdp pdn gp gn
  let value = v(xdut.$net)
  alterparam op_$net = $&value
  let fine = value - $&value
  alterparam fine_$net = $&fine
end
reset
optran 1 1 0 0 0 0
tran 2n 2u 0 5n
let drift = abs(v(out)[length(v(out))-1]-v(out)[0])
echo "offset: OUT moves $&drift V in 2 us from the operating point"
if drift gt 20u
  echo "offset: refused, the operating point is not a stable DC point"
else
  echo "vos_mv = $vosmv"
end
.endc
.end
