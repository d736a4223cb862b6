Cascode bias generators
=======================

VCP and VCN come from a diode at the cascode's current density stacked on a
device in triode whose drop sets the folding source's voltage. The first
triode devices (pfet_01v8_lvt 1/4 and nfet_01v8 1/4) were far too weak and
dropped 0.67 V and 0.32 V, which put the top sources at 0.57 V and the bottom
folding nodes at 0.34 V. They are now 7/4 and 1.8/4, tuned at tt so that the
top sources keep about 0.24 V and the bottom folding nodes sit near 0.24 V.
Their drops move with the corners, which the operating-point bench reports.

The first figures come from an operating-point run of the buffer at tt with a
plain two-pair input stage standing in for the core.
