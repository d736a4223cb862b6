Output excursion on a fast falling step
=======================================

With the output stage at 70 uA and the regulated top cascodes, a fast falling
input step throws the output across the supply before it slews back. In the
step bench at tt (1.62 V, 1.3 V to 0.3 V in 10 ns through 1 kOhm) OUT falls to
0.02 V within about 20 ns, swings up to 1.62 V, and then slews down to 0.3 V,
where it settles in 0.53 us, so the settle row is still met. The loop-step
record (doc/loop_steps.rst, doc/loop_steps_tt.png) shows the same on its
1.7 V to 0.4 V edge at every corner. The rising edge is clean, and the first
cut's output stage showed no such excursion on the same deck (OUT stayed
between 0.30 V and 1.30 V).

These figures come from the step bench's run deck at tt, rerun with ngspice
with OUT, INP, GP and GN written out, once with the cells as they are and once
with the first cut's cells. GP fell to 0.60 V and GN rose to 0.74 V during the
excursion, so both output devices were driven hard. Moving Miller capacitance
from NDN to PDN (1.45 pF and 0.72 pF, or 1.0 pF each, against 1.7 pF and
0.3 pF) shrank it only to 0.18 V and 1.51 V. The cause is not found yet, and
the case stays on the pending list.
