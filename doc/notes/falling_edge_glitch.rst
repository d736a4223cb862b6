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

What happens on the edge
------------------------

A run of the step bench's deck at tt with OUT, GP, GN, NDN, PDN and the top
regulator's output CGR written every nanosecond (the deck that ``signoff sim
signoff/kelrail.toml step --corner tt`` writes, rerun by hand with ngspice)
shows the sequence. Within 10 ns of the input edge PDN rises from 0.17 V to
0.65 V, the bottom cascode on that side loses its current and GN rises from
0.55 V to 0.72 V. The output nfet, 60/0.5 lvt, then draws well over a milliamp
and OUT falls from 1.2 V to 0.46 V in 5 ns, far faster than any slew rate that
the Miller capacitors allow. Through xccp that fall pulls NDN from 1.21 V down
to 0.29 V, the top regulator sees its gate drop by 0.9 V and drives CGR to the
supply, and the top cascode on the output side is cut off. With that cascode
off, GP is pulled down by the class-AB pair alone, to 0.62 V, so OUT is driven
to 1.6 V and held there until the regulator's 1 uA sink has brought CGR from
1.64 V back to about 0.7 V through the 160/1 cascode gate, which takes about
0.25 us. Only then does the loop slew OUT down to 0.3 V.

The excursion therefore has two parts: the output nfet answering a small rise
of GN with a current that no Miller capacitor can follow, and the regulated
cascode turning itself fully off when NDN collapses and then recovering at the
rate of its sink. A 2/0.5 lvt pfet from CGR to NDN, meant to hold CGR within a
threshold of NDN, was tried in the same run and changed nothing (OUT still
reached 0.025 V and 1.61 V), because the regulator drives CGR with far more
current than such a clamp can take. Not tried yet: more of the Miller
capacitance on PDN together with a regulator whose output swing is limited at
its source, and a smaller or current-limited output nfet drive.
