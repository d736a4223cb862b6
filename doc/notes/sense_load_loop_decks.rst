SENSE loading in the unity-gain loop decks
==========================================

The first leakage fix of the select block (note on select gate leakage) put
two gates of 12/0.35 and 24/0.35 in series for unity gain, driven straight
from the select buffer, with the wide divider and the 17 x 17 MIM capacitor
across its top half. With GAIN2 low, the locked stability row then read
-129 degrees at tt, -142 at ss_cold, -122 at ss_hot and -120 at ff_cold
(``signoff sim signoff/kelrail.toml stability``). At CM 1.1 V to 1.6 V with
2 pF alone the deck found a last 0 dB crossing between 66 MHz and 101 MHz,
far beyond the real crossing near 8 MHz.

Cause
-----

The stability, ac_loop and ac_open decks break the loop with a 0 V source
between OUT and SENSE and take -v(out)/v(sense) as the loop gain. That holds
while SENSE's input impedance is much larger than OUT's own. Between 66 MHz and
105 MHz the output stage with its 2 pF load has a resonance, OUT's impedance
peaks, and the reading picks up a term of about Z(OUT)/Z(SENSE). The
select block is what loads SENSE: the core's input capacitance (0.36 pF to
0.45 pF) through the switch resistance, the switches' own gate capacitance,
and through the MIM capacitor the divider's capacitance to the substrate.
Every femtofarad there raises the peak.

A run with both injections (the deck's voltage injection and a current
injection at the same point, combined in the usual way) at ss_cold,
CM 1.2 V, 2 pF alone, shows that the real loop gain does not peak. The deck
read -1.37 dB at 100 MHz with the first cut of the select block, where the
real loop gain was -19.3 dB, and +1.15 dB with the first fix, where it was
-21.2 dB. The real loop gain passes -180 degrees near 40 MHz at -12.5 dB
to -14.2 dB in all three versions. This was a scratch deck built from the
stability deck's ss_cold run, one CM at a time, so it is not in CI.

The right fix is in the decks, which should open the loop with both injections.
They judge locked rows, and that change to them is not made yet (it is on the
pending list). Until it is, the select block keeps SENSE no more loaded than
the first cut did, where the deck read at most -1.28 dB at ss_cold.

Attempts
--------

The figures are the largest reading of -v(out)/v(sense) above 20 MHz at
ss_cold, CM 1.2 V and 1.3 V, 2 pF alone, from that scratch deck with each
version of the select block in place of the committed one.

.. list-table::
   :header-rows: 1

   * - Select block
     - Peak reading
   * - first cut: one gate of 8/16, 0.35 um divider, 16 x 16 MIM
     - -1.28 dB
   * - two gates of 12/24, stiff gate drive, 1.41 um divider, 17 x 17 MIM
     - +1.15 dB
   * - the same with gates of 8/16
     - +0.54 dB
   * - the same as the second row with the MIM removed
     - +0.30 dB
   * - the same as the second row with the 0.35 um divider
     - +0.34 dB
   * - the same as the second row with each gate fed through an ideal
       100 kOhm
     - -0.05 dB
   * - committed: gates of 8/16, gate feeds of 100 kOhm, MIM switched out in
       unity gain, gain gate of 6/12
     - -1.57 dB

Fix
---

Three changes together bring the reading back under the first cut's. Each
switch gate is fed through 100 kOhm of res_high_po, so above about 30 MHz the
gate follows its channel and the gate capacitance no longer loads SENSE. The
MIM capacitor reaches MID through its own small gate, which opens in unity
gain, so the divider's substrate capacitance no longer hangs on SENSE there;
in gain of two it adds a pole near 95 MHz, far above the crossing near 4 MHz.
The unity-gain gates are back at 8/0.35 and 16/0.35, at 2.6 kOhm for the
pair at ss_cold.

With these, the largest reading at tt, ss_cold, ss_hot and ff_cold, over
the CMs where the peak appears, is -2.46 dB, -1.57 dB, -2.72 dB and -2.88 dB,
against -2.28 dB, -1.28 dB, -2.60 dB and -2.67 dB for the first cut. ff_hot
shows no peak. The locked rows with GAIN2 low then read as before:

.. list-table::
   :header-rows: 1

   * - Row, corner
     - First cut of the select block
     - Committed select block
   * - ac_loop at ss_hot, UGF and PM
     - 5.61 to 7.61 MHz, 74.7 to 87.7 deg
     - 5.59 to 7.58 MHz, 74.3 to 87.4 deg
   * - ac_loop at ff_hot, UGF and PM
     - 6.57 to 11.48 MHz, 67.7 to 96.2 deg
     - 6.46 to 11.40 MHz, 67.7 to 95.6 deg
   * - stability at tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 72.6, 74.2, 74.7, 70.2, 61.9 deg
     - 72.1, 73.6, 74.3, 69.6, 61.5 deg

Both columns come from ``signoff sim signoff/kelrail.toml ac_loop`` and the
same for stability, once with the first cut of cells/gain_select.spice in
place and once with the committed one.

The margin of the reading is no larger than before, so any later change that
loads SENSE, INN or MID should be checked with the stability deck at ss_cold
before it is kept. A loop break that does not depend on SENSE's impedance,
such as the two-injection method above, would remove the trap from the decks.

The loop decks now open the loop by double injection, as described in the note
Loop decks by double injection.
