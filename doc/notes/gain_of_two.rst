Gain-of-two mode
================

The select block (cells/gain_select.spice) sits between the feedback sense pin
SENSE, which the user ties to OUT, and the amplifier's inverting input INN.
With GAIN2 low, INN is connected to SENSE and kelrail is the unity-gain buffer.
With GAIN2 high, INN is connected to the midpoint MID of a divider of two equal
res_high_po halves from SENSE to REF, so OUT = REF + 2 (INP - REF). The divider
is always connected, so in unity gain it is a light load on OUT (5 uA at most).
The rows below hold REF at mid-supply.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - SENSE
     - input
     - Feedback sense, tied to OUT
   * - GAIN2
     - input
     - Static logic level: low for unity gain, high for gain of two
   * - REF
     - input
     - Reference of the gain of two; it carries the divider current
       (OUT - REF) / R and, at 125 C, up to 0.8 uA of switch leakage

Operation
---------

In unity gain, SENSE reaches INN through two transmission gates in series.
In gain of two both open, the node X between them is tied to REF, and a third
gate connects MID to INN. Holding X at REF keeps the inner gate at least
0.5 V past cut-off, so the outer gate's leakage goes to REF and not into the
tap (note on select gate leakage). A MIM capacitor across the top half of the
divider, switched in with the gain of two, cancels the pole that the tap's
resistance makes with the capacitance on MID.

GAIN2 drives a two-inverter buffer of regular-threshold devices at L = 0.5 um,
so the pin sees one small gate and every switch gets full levels even from a
slightly weak logic high. The pin must sit at a logic level. While it passes
mid-supply the buffer draws up to 1.8 uA at tt and 10 uA at ff_hot, and
under 1 nA once settled (a DC sweep of GAIN2 on the block alone, run by hand). Each
switch gate is fed through 100 kOhm of res_high_po, so above about 30 MHz the
gates follow their channels and the switches add little load on SENSE (note on
SENSE loading in the unity-gain loop decks).

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Why
   * - Divider
     - 2 x 4 segments of res_high_po 1.41/137
     - 212 kOhm at ff_cold, the lowest sheet resistance, against 200 kOhm;
       equal segments give both halves the same heads
   * - Unity-gain gates
     - 2 x (8/0.35 nfet, 16/0.35 pfet), lvt
     - 2.6 kOhm for the pair at ss_cold against 3 kOhm; of the n to p
       ratios swept at ss_cold, 1 to 2 gave the lowest worst case for the
       width
   * - Gain gate
     - 6/0.35 nfet, 12/0.35 pfet, lvt
     - 1.7 kOhm at ss_cold
   * - Shunt from X to REF
     - 1/0.35 nfet, 2/0.35 pfet, lvt
     - carries only the outer gate's leakage, 2 mV across
   * - Tap compensation
     - MIM 17.5 x 17.5 (0.62 pF), switch 4/0.35 and 8/0.35
     - equal to the capacitance on MID; the switch's 2.7 kOhm puts a pole
       near 95 MHz
   * - Select buffer
     - 0.42/0.5 nfet, 1/0.5 pfet, twice
     - static pin
   * - Gate feeds
     - res_high_po 0.35/100, 100 kOhm
     - isolate the gates above about 30 MHz

The MIM capacitor was sized from simulation. The g2_loop run deck at each
corner was rerun with ngspice, with the MIM shrunk to 0.5 um x 0.5 um and a
0 V source in series with INN, GAIN2 high, 2 pF alone. The capacitance on the
tap follows from its transfer H = v(MID) / v(SENSE) at 1 MHz, where
1 / (2 H) = 1 + j w (R / 4) C with R the divider total from g2_parts, and the
core's own input capacitance from the current in the INN source.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core input (INN)
     - Whole tap (MID)
   * - tt
     - 384 fF to 444 fF
     - 549 fF to 655 fF
   * - ss_cold
     - 399 fF to 453 fF
     - 579 fF to 675 fF
   * - ff_cold
     - 356 fF to 445 fF
     - 500 fF to 636 fF

The ranges run over OUT at 0.1 V, VDD/2 and VDD - 0.1 V, with the largest at
the top. The tap adds the gates, the wiring and the divider's substrate
capacitance to the core's 0.36 pF to 0.45 pF. The MIM capacitor of 0.62 pF
matches the 0.61 pF on the tap at tt with OUT at mid-supply. Without it the
same runs give a phase margin of 39 to 50 degrees. MIM and gate capacitance
both move with process (high at ss, low at ff), so the residual at the
crossing stays within 1.7 degrees at every corner, as g2_loop prints.

Matching, voltage and temperature
---------------------------------

The two halves are alike in every segment, so the gain depends only on their
ratio. Over 30 mismatch seeds at tt the tap ratio gives a gain error of
-0.007% on average with a sigma of 0.063%, so mean plus or minus 3 sigma
spans -0.20% to +0.18% (``signoff sim signoff/kelrail.toml g2_parts --corner
tt --samples 30``, figure tap_err_pct). The 1.41 um width buys this with
770 um2 of poly a side. The 0.35 um width of the first cut would need a
sixteenth of the area for four times the error, and 2.85 um would need four
times the area to halve it.

Both halves carry the same voltage in gain of two, so a coefficient in the
resistor's own voltage cancels in the ratio. A dependence on the voltage to
the substrate would not cancel, because the top half sits higher, but the
kit's res_high_po model has no voltage coefficient at all, so nothing of
either kind is simulated. The model's temperature coefficient is the same
for both halves, so the ratio does not move, while the total moves from
212 kOhm at ff_cold to 305 kOhm at ss_hot.

The tap's resistance, 53 kOhm to 76 kOhm, adds about 30 nV/sqrt(Hz) of
thermal noise at INN in gain of two (a hand estimate at tt, not simulated).

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain2_switch (kOhm)
     - <= 3
     - 0.97
     - 2.59
     - 1.53
     - 0.60
     - 0.73
   * - gain2_divider (kOhm)
     - >= 200
     - 254.6
     - 279.5
     - 305.2
     - 212.6
     - 232.1
   * - gain2_error (%)
     - <= 0.063
     - 0.0053
     - 0.0066
     - 0.0083
     - 0.0042
     - 0.0127
   * - gain2_bandwidth (MHz)
     - >= 2.5
     - 4.08
     - 3.82
     - 3.09
     - 5.16
     - 3.37
   * - gain2_pm (deg)
     - >= 55
     - 81.2
     - 81.3
     - 82.0
     - 80.3
     - 82.7
   * - gain2_settle (us)
     - <= 1.5
     - 0.72
     - 1.05
     - 0.77
     - 0.79
     - 0.77

These come from ``signoff sim signoff/kelrail.toml g2_parts``, the same for
g2_loop, and ``signoff sim signoff/kelrail.toml g2_step --at vdd=1.62``, on the
schematic of the select block. The limits follow from the specification. The
gain row's 70 dB of open-loop gain leaves 64 dB of loop gain with half the
feedback, which is a gain error of 0.063%. The 5 MHz unity-gain frequency of
the ugf row with a feedback factor of one half is a closed-loop bandwidth of
2.5 MHz. Phase margin and settling keep the limits of the pm, stability and
settle rows, with the step at INP sized so that OUT goes from 0.3 V to 1.3 V.

The gain error is the slope of OUT against INP between the operating points
at OUT = 0.1 V, VDD/2 and VDD - 0.1 V, so the offset drops out. The three
decks take about 25, 7 and 3 CPU seconds a corner (g2_loop, g2_step and
g2_parts).

With GAIN2 low the select block costs the unity-gain rows little. The gain
row at ff_hot, CM 0.1 V, reads 71.17 dB against 71.28 dB with the first cut
of the block, because the divider is smaller, and the track row at ff_hot
reads 1.09 mV against 0.97 mV (``signoff sim signoff/kelrail.toml ac_open``
and the same for track, each with both versions of the block). The loop rows
are in the note on SENSE loading in the unity-gain loop decks.

On the falling edge of the gain2_settle step OUT first runs up to 1.62 V at
ss_cold before it slews down, as the unity-gain step does on a fast falling
edge (note on the output excursion on a fast falling step). The row is still
met, at 1.05 us.
