Open-loop gain at 125 C
=======================

The gain row fails at both hot corners, near the rails at ss_hot and at every CM at ff_hot. With the cells as they stand, ac_open
reads 62.2 dB, 79.3 dB and 60.2 dB at ss_hot and 42.4 dB, 60.9 dB and 39.8 dB at
ff_hot (CM 0.1 V, VDD/2 and VDD - 0.1 V), against 78.0 dB, 91.3 dB and 73.8 dB
at tt (`signoff run signoff/kelrail.toml`). The failure sits in the output
stage's window, not in the benches.

Both output devices run in weak inversion so that they stay saturated 0.1 V
from a rail at tt. At 125 C the lvt thresholds fall (pfet_01v8_lvt near 0.2 V
at ff) and weak-inversion saturation needs about four thermal voltages, near
0.14 V. The output pfet's gate then sits only about 0.25 V under VDD at
ff_hot, while the top folding source and cascode need about 0.3 V between
them, so the top cascodes leave saturation and the first-stage gain collapses.
With OUT 0.1 V from a rail the output device on that side is also at the edge
of saturation at 125 C, which costs the second stage most of its gain.

Attempts so far, each run through `signoff sim signoff/kelrail.toml ac_open`
at tt, ss_hot and ff_hot on a copy of the cells with the change:

.. list-table::
   :header-rows: 1

   * - Change
     - tt (dB)
     - ss_hot (dB)
     - ff_hot (dB)
   * - the cells before these changes (reference)
     - 72.4 / 85.2 / 70.9
     - 50.8 / 68.2 / 52.8
     - 22.8 / 48.9 / 34.5
   * - mirror-branch replica pfet twice as wide, so the two top cascodes see
       the same drain voltage (kept)
     - 72.4 / 85.2 / 70.9
     - 51.5 / 68.2 / 52.5
     - 31.5 / 49.4 / 31.5
   * - and top cascodes widened from 160/1 to 320/1 (not kept: the extra
       capacitance on NDN cost UGF and phase margin at ff_hot)
     - 73.5 / 86.5 / 72.0
     - 52.2 / 68.9 / 52.6
     - 32.7 / 50.9 / 32.9
   * - and the VCP triode device replaced by a res_high_po of 43, 30 or 22
       squares of 0.35 um, so that the top source's drop does not grow with
       temperature
     - 72.9 / 85.4 / 70.6 (43); 68.3 / 80.1 / 64.0 (30); 63.2 / 74.7 / 57.2 (22)
     - 53.2 / 70.2 / 55.2 (43); 53.2 / 70.0 / 54.3 (30); 51.6 / 68.3 / 50.4 (22)
     - 31.8 / 49.8 / 32.2 (43); 32.0 / 50.3 / 32.2 (30); 33.2 / 52.4 / 32.8 (22)

   * - output pfet narrowed from 300/1 to 150/1, bottom cascodes widened from
       16/1 to 48/1 and the VCN triode device from 1.8/4 to 2.6/4 (kept)
     - 75.9 / 88.9 / 70.8
     - 59.6 / 76.7 / 57.6
     - 38.5 / 56.8 / 35.8
   * - and the top folding sources at L = 8 um instead of 6 um
     - 76.3 / 89.4 / 71.5
     - 59.9 / 77.1 / 58.2
     - 37.7 / 56.0 / 35.6
   * - instead, the top folding sources as pfet_01v8 30/4 fingers (kept)
     - 78.0 / 91.3 / 73.8
     - 62.2 / 79.3 / 60.2
     - 42.4 / 60.9 / 39.8

Giving the top source less voltage costs more gain at tt than it wins at 125 C,
so the resistor was not kept. The narrower output pfet has a larger
source-gate voltage at the same current, which is the only change here that
moved the hot corners by several decibels, and it still keeps 70.8 dB at tt
with OUT 0.1 V from VDD. Longer lvt top sources changed little, while pfet_01v8 sources, with five
times the output resistance, raised every corner by 2 dB to 4 dB. The balanced
replica pair removed most of the
systematic offset at ff_hot, which brought settle, track and startup back
within their limits there. A fix must raise the output pfet's source-gate
voltage at hot without losing the saturation of both output devices near the
rails, which is a change of the output stage and stays open for the corner
work.
