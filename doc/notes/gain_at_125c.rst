Open-loop gain at 125 C
=======================

The gain row (ac_open, at least 70 dB at CM 0.1 V, VDD/2 and VDD - 0.1 V with
2 pF alone) now holds at every corner and at the fast-hot crossing, with
71.5 dB at ff_hot, CM 0.1 V, as the least. The fix is structural: the top
cascodes are regulated, the folding current is halved, and the output stage
runs at about 70 uA.

Cause
-----

The first cut ran both output devices in weak inversion at 20 uA. With a
fast pfet at 125 C the output pfet then had only 0.20 V to 0.25 V of VSG, and
the top folding source and cascode under it need about 0.27 V between them.
The cascodes sat up to 0.24 V in triode and the gain fell to 39.8 dB at
ff_hot. The same squeeze on the bottom side, and a bottom folding node at
0.27 V that left the P pair no headroom at CM 0, took the gain at CM 0.1 V.

Two things stand in the way of the plain fix of more current in the output
stage. The lvt pfet cascode and the pfet_01v8 source only reach their output
resistance well above their saturation voltages (the source at 2.5 uA has
gm/gds of 20 at a VSD of 0.16 V and 740 at 0.5 V at ff and 125 C), so a first
stage squeezed into 0.35 V gives 46 dB to 61 dB at ff_hot (attempt 2 below).
And near a rail the output device on that side is in triode at 70 uA, so the
second stage gives only 4 dB to 13 dB at VDD - 0.1 V.

Design
------

The top folding sources now carry 20 uA a side in eight 30/4 fingers at
0.083 uA/um, which keeps their saturation voltage near 0.12 V at ff and 125 C.
Each top cascode (160/1) is regulated by one pfet_01v8_lvt (20/1 at 1 uA)
whose gate is the folding node, whose source is VDD and whose drain drives the
cascode gate against an nfet sink on VCP. VCP is now a filtered copy of VBN,
and the old VCP generator is gone. The regulator holds NDP and NDN one lvt
source-gate voltage under VDD, which follows the output pfet's gate over the
corners, so the headroom under the output pfet splits between source and
cascode by itself. The regulator multiplies the cascode's output resistance
by about 50, which gives 72.5 dB to 79.8 dB from INN to GP at VDD - 0.1 V.

The output pfet stays 150/1 and its replica in the bias block is now 10.7/1,
which settles about 70 uA in the output stage at tt (89 uA at ff_hot, 51 uA at
ss_cold). The bottom mirror is five 30/2 fingers a side and the bottom
cascodes are 56/2.5, with their gate generator retuned so that PDP and PDN sit
near 0.175 V at ff_hot. The Miller capacitors are 1.7 pF into NDN and 0.3 pF
into PDN (notes on the Miller return and on the regulated cascode). A 0.4 pF
capacitor from GP to GN was later replaced by a 1.8 pF bypass across the
mirror-side replica pair (note on the phase margin at ff_hot). Supply current
at tt is 176 uA.

Rules at the fast-hot and slow-cold points
------------------------------------------

These come from operating-point runs of the buffer in unity gain, 2 pF load,
with the cells as committed.

.. list-table::
   :header-rows: 1

   * - Rule
     - Where
     - Needed
     - Got
   * - Output pfet VSG >= VSD,sat(source) + VSD,sat(cascode) + 50 mV
     - ff_hot, 1.98 V / 1.62 V, CM 0.1 V
     - 280 mV / 278 mV
     - 345 mV / 334 mV
   * - Output nfet VGS >= VDS,sat(mirror) + VDS,sat(cascode) + 50 mV
     - ff_hot, 1.98 V / 1.62 V
     - 250 mV / 248 mV
     - 498 mV / 487 mV
   * - Class-AB window >= two floating saturation voltages + 30 mV
     - ss_cold, 1.62 V
     - 246 mV
     - 284 mV
   * - PDN <= 0.2 V, P-pair VSD - VSD,sat >= 30 mV at CM 0
     - ff_hot, 1.62 V
     - 0.2 V, 30 mV
     - 0.175 V, 38 mV
   * - First-stage gain >= 64 dB at CM 0.1 V and VDD - 0.1 V
     - every corner
     - 64 dB
     - 72.5 dB to 79.8 dB at VDD - 0.1 V, but 54.0 dB to 63.5 dB at CM 0.1 V
   * - A2 >= 5 at OUT = VDD - 0.1 V sourcing 20 kOhm
     - ff_hot, 1.98 V
     - 5
     - 0.94 (note on class-AB sourcing)

Two of the rules miss. At CM 0.1 V the first stage is loaded by the P pair's
drains on PDN (gm/gds of 9 to 11 at ff and 125 C) and the bottom cascodes are not
regulated, because a one-transistor regulator for them would hold PDN at an
nfet's VGS, about 0.3 V at ff and 125 C, and take the P pair's headroom at
CM 0. The output nfet at 0.1 V from VSS still gives 16.8 dB to 26 dB there, so
the gain row holds with 1.5 dB of margin at ff_hot.

Attempts
--------

Each row is ac_open at every corner (``signoff sim signoff/kelrail.toml
ac_open -j 4``) and at the fast-hot crossing (``signoff sim
signoff/kelrail.toml ac_open --corner ff_hot --at vdd=1.62 -j 3``), run on the
cells of that attempt. Figures are in dB at CM 0.1 V / VDD/2 / VDD - 0.1 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - ff, 1.62 V, 125 C
   * - first cut (reference)
     - 78.0 / 91.3 / 73.8
     - 83.7 / 93.1 / 79.1
     - 62.2 / 79.3 / 60.2
     - 82.6 / 94.3 / 77.9
     - 42.4 / 60.9 / 39.8
     - 40.7 / 58.1 / 38.6
   * - 1, sizes: output stage at about 70 uA through a 10.7/1 pfet replica and
       a 4.3/0.5 nfet replica, bottom mirror 30/2, bottom cascodes 64/2,
       VCP triode device 10/4
     - 73.6 / 92.2 / 66.2
     - 77.9 / 90.1 / 68.3
     - 64.0 / 87.9 / 60.9
     - 78.2 / 93.4 / 68.7
     - 48.9 / 75.5 / 51.2
     - 47.8 / 72.7 / 49.5
   * - 2, sizes: and the folding current halved to 20 uA in eight fingers at
       half the density, floating pair 10/0.5 and 2/0.5, VCP triode device 16/4
     - 78.6 / 97.4 / 71.3
     - 83.1 / 95.6 / 74.0
     - 71.3 / 95.2 / 67.9
     - 82.1 / 97.9 / 73.1
     - 61.3 / 88.1 / 63.0
     - 60.3 / 85.4 / 62.0
   * - 3, structure: and regulated top cascodes (20/1 regulators at 1 uA, VCP
       a filtered copy of VBN), output stage at about 50 uA
     - 84.2 / 102.6 / 88.9
     - 90.1 / 103.5 / 92.8
     - 77.7 / 100.7 / 85.0
     - 86.7 / 102.7 / 90.0
     - 70.9 / 97.3 / 78.2
     - 69.9 / 95.2 / 77.7
   * - 3 as committed: output stage back to about 70 uA, bottom cascodes
       56/2.5, Miller 1.7 pF into NDN and 0.3 pF into PDN, 0.4 pF from GP to GN
     - 83.5 / 102.4 / 88.2
     - 89.8 / 103.3 / 92.1
     - 76.6 / 100.3 / 84.2
     - 86.6 / 102.8 / 89.5
     - 71.5 / 98.2 / 78.7
     - 71.5 / 96.3 / 78.2

Attempts 1 and 2 show the limit of sizing alone. More output current lifted
the output pfet's gate enough for the cascodes at 125 C, but it pushed the
output pfet deeper into triode at VDD - 0.1 V, so the high-CM figure fell at
the cold corners, and halving the folding current bought 5 dB to 13 dB but
left the ff_hot corner 7 dB to 9 dB short. The regulated cascodes took the
VDD - 0.1 V figure above 77 dB everywhere, and from there the work was phase
margin and settling. Both Miller capacitors on PDN and faster regulators
were tried and dropped (their own notes). A 30 uA folding current damped the
output stage's resonance better but lost 0.6 dB at ff_hot, CM 0.1 V, and its
stability runs at tt hit the solver trap in the note on the loop-probe sweep.
A wider output nfet (100/0.5) gave 74.1 dB at ff_hot, CM 0.1 V, but took the
UGF at ss_hot, VDD - 0.1 V with 20 kOhm down to 5.56 MHz and its stability
runs hit the same trap, so it was dropped too.
