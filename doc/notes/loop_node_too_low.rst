Square-root loop node too low
=============================

A loop of two stacked gate-source voltages does not fit 1.62 V at ss and -40 C,
so the input core uses an alternating translinear loop, VGS(A) + VGS(B) =
VGS(C) + VGS(D), with B and C sharing the source node LS. In its first version
all four devices were nfet_01v8, and LS settled near 0.18 V. The sinks on LS
went into triode and the copy of the P-pair current read 9% low. That left
about 0.5 uA in the N tail at the P end, a 7% gm step, and the N end fell short
of M·Iref.

B and C are now nfet_01v8_lvt with their sources on LS, so their body effect
cancels, while A and D stay nfet_01v8 at VSS. The threshold step between the
two device types lifts LS to 0.24 V to 0.39 V across the corners. The sink line
on LS runs at low saturation voltage and the P copy runs at low density.

The figures for the first version come from its gm sweep and operating-point
runs at tt.
