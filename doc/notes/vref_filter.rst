VREF low-pass floated
=====================

VREF reaches the current switch through a low-pass made of a long chain of
triode pfets and a 40 um by 40 um cap_mim_m3_1. The first chain used
pfet_01v8 with its gates at VSS. With VREF near 0.8 V at ss and -40 C those
devices were off, and VREF settled at a leakage-set 0.87 V instead of 0.72 V.
The chain is now pfet_01v8_lvt with its well on VREF, which keeps every device
on at every corner. pfet_01v8 also has no model bin above L = 20 um, which ruled
out longer devices.

The first saturation-voltage element of the VREF generator, a self-cascode
pfet at W/L = 1/4, dropped 0.59 V and left the replica tail at 0.47 V. At 4/1
it drops 0.17 V to 0.21 V across the corners.

The VREF figures come from operating-point runs of the bias block with the
input core at ss_cold and at tt.
