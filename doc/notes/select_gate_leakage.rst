Select gate leakage into the divider tap
========================================

With the gain of two selected, the first cut of the select block read a gain of
1.916 instead of 2 between OUT = VDD/2 and VDD - 0.1 V at ff_hot, and OUT sat
at 1.843 V where 1.880 V was asked for. The closed-loop response peaked by
3.2 dB there, and the tap's phase at the loop's crossing was -17 degrees
instead of about 0. ss_hot showed the same at a smaller scale (-0.21%). These
figures come from ``signoff sim signoff/kelrail.toml g2_loop`` on the first
cut, a single transmission gate of 8/0.35 and 16/0.35 lvt devices from SENSE to
INN.

Cause
-----

In gain of two the unity-gain gate is off, with its pfet gate at VDD and its
source on SENSE. With OUT at VDD - 0.1 V the pfet's source-gate voltage is
only -0.1 V, and the pfet_01v8_lvt threshold at ff and 125 C is 0.07 V with
its well at VDD. An operating point of that case (the g2_loop run deck with
``show`` on the four gates) gave 209 nA through the off pfet from SENSE into
INN. INN carries no current of its own, so the whole leakage flows through
the on gain gate into MID, and MID is 89 kOhm (a quarter of the first cut's
divider) at ff_hot. The 19 mV that drops there appears doubled at OUT.

The divider is fixed at 200 kOhm or more, so the leakage itself had to go.
The nfet of the same gate leaks far less, because with OUT at 0.1 V its source
still sits 0.4 V under its threshold.

Fix
---

The unity-gain path is now two gates in series, and the node X between them
is tied to REF through a small gate whenever the gain of two is selected. The
outer gate's leakage then goes to REF, which is driven. The inner gate sits
between X at REF and INN near MID, so with REF at mid-supply both its devices
are at least 0.5 V past cut-off. At the same operating point the outer pfet now
leaks 0.82 uA into X, which the shunt passes to REF 2 mV away, the inner pfet
carries 6 pA, OUT reaches 1.880 V, and the gain error at ff_hot is 0.013%
(``signoff sim signoff/kelrail.toml g2_loop``).

The two gates in series need twice the width for the same on-resistance. The
first version of the fix used 12/0.35 and 24/0.35 gates, which loaded SENSE
so much that the unity-gain stability deck failed (note on SENSE loading in
the unity-gain loop decks). The gates are now 8/0.35 and 16/0.35 each, which
gives 2.6 kOhm at ss_cold against the 3 kOhm limit.

REF now sinks the outer gate's leakage, up to about 0.8 uA at ff_hot, beside
the divider current. With REF near a rail and OUT near the same rail, the
inner gate's margin to cut-off shrinks, and that case is not covered by the
rows, which hold REF at mid-supply.

In unity gain the gain gate is off and leaks from INN into MID in the same
way. The unity-gain path drives INN with 0.7 kOhm at ff_hot, so this costs
about 0.1 mV near VDD, and the track row at ff_hot moved from 0.97 mV to
1.09 mV (``signoff sim signoff/kelrail.toml track``, first cut against the
cells now).
