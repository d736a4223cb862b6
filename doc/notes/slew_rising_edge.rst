Slow rising edge
================

The slew bench steps the unity-gain buffer at 1.62 V from 0.1 V to 1.52 V and
back through 1 kOhm into 2 pF. The falling edge slews at 7 V/us to 9 V/us, but
the first cut's rising edge managed only 1.2 V/us to 1.9 V/us at the cold
corners and tt from 20% to 80% (``signoff sim signoff/kelrail.toml slew`` on
the first cut), against our own row of 4 V/us.

Cause
-----

We plotted both tails, the switch current and the loop's inner nodes through
the rising edge at tt in a transient deck of our own (the slew bench's stimulus,
with the device currents saved). The output slews at the P tail's 12.5 uA until
it passes about 0.95 V. The P pair's common source then rises far enough for
the switch to take the tail, which it does within 0.1 us, while the N tail is
still near zero. The square-root loop raises the N tail only 0.3 us to 0.4 us
later. In between, neither pair has much current and the output stalls. The
delay sat in three nodes that are slewed by currents of a few microamperes:

* RSD, the diode of the P-current copy (five 16/4 fingers and two loop-side
  copies, 450 um² of gate), which has to discharge through its own falling
  current when the switch takes the tail;
* NZ, the gate of the N-tail mirror (six 20/4 devices, 480 um²), which the
  loop's output copy charges with at most 2.5 uA;
* SWD, the gate of the switch-current mirror (six 8/8 fingers, 384 um²).

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - first cut (reference, schematic)
     - 1.86
     - 1.72
     - 4.30
     - 1.19
     - 5.14
   * - 1: RSD diode and copies at 4/1, N-tail mirror at 5/1, the same
       densities with a sixteenth of the gate area (schematic)
     - 2.70
     - 2.62
     - 4.16
     - 2.43
     - 4.61
   * - 2: and the switch mirror at 4/4 instead of 8/8 (kept, drawn core)
     - 2.71
     - 2.56
     - 3.62
     - 2.27
     - 4.52
   * - the same cells as 2, schematic
     - 3.28
     - 2.97
     - 3.89
     - 3.04
     - 5.19
   * - 3: and a feed-forward MOS capacitor (nfet 4/4, 6/4 or 8/4) from SWD
       to NZ, schematic (not kept)
     - 3.27 to 3.26
     - 2.96 to 2.95
     - 3.93 to 3.96
     - 3.00 to 2.97
     - 5.19 to 5.18

Figures are the slower edge in V/us. The reference and attempt 2 come from
``signoff sim signoff/kelrail.toml slew`` (attempt 2 on the extracted core).
Attempt 1 was run on a copy of the cells with the same stimulus in a transient
deck of our own at each corner's process and temperature and 1.62 V. The
schematic rows of attempts 2 and 3 come from the slew bench on a copy of the
project whose configuration had the input core's layout key taken out. The gm
sweep was unchanged by both (4.6% at tt and 7.4% worst on the schematic).

The smaller mirror fingers raise the estimated sigma of the switch mirror from
0.4% to 0.7%. With a = 1 the loop law's slope at the top end is near -1.8, so
that moves the N tail by under 2%, which the gm sweep with mismatch covers.

What is left is about 0.1 us: the switch takes the tail progressively while
the output crosses 0.95 V to 1.15 V, and the loop still needs about 60 ns from
SWD to NZ. The feed-forward capacitor of attempt 3 did not help, because the
kick it gives NZ is eaten within a few tens of nanoseconds by the N-tail diode,
which conducts as soon as NZ rises, before the loop supplies the current.
The drawn core is 0.3 V/us to 0.7 V/us slower than its schematic, so the wiring
on the loop's inner nodes now costs as much as either size change won. The row
stays on the pending list with its best figure, 2.27 V/us at ff_cold.

The operating-point work that followed (note on operating margins at the top
end) changed the kept cells again at the same gate areas: the RSD diode and its
copies are now 2/2, the switch mirror 8/2 under 16/1 cascodes. The slew row then
read 2.35 V/us at ff_cold on the drawn core in the last whole CI run
(``signoff run signoff/kelrail.toml``), the figure on the pending list.
