Phase margin at ff_hot near the top of the common-mode range
============================================================

With the input core extracted, the stability row read 51.1 degrees at ff_hot
(ff, 1.98 V, 125 C), CM 1.8 V, 2 pF alone, and 53.8 degrees with 20 kOhm. Every
other corner and CM was above 64 degrees. The loop gain there fell from
-115 degrees at 10 MHz to -180 degrees at 20 MHz, past a crossing near 12 MHz.
The fix is a 1.8 pF cap_mim_m3_1 from PL to NL in the summing stage (``xcpn``),
and the 0.4 pF capacitor from GP to GN is gone. The row now reads 62.3 degrees
at ff_hot.

Cause
-----

At ff and 125 C the P pair hands over late, so from CM 1.7 V up the N pair
alone carries the signal. Half of it enters the mirror side at NDP and must
pass the top cascode, PL, the replica class-AB pair and the bottom mirror
before it reaches GN. With the N pair taking 6 uA a side, the branch under the
left cascode carries 14 uA. NL then sits low, the replica nfet takes 9.5 uA of
it, and the replica pfet is left with 4.5 uA (gm 59 uS, against 143 uS at
CM 1.4 V). PL is then a soft node. At 20 MHz it swings 2.5 times as far as OUT,
and the mirrored half arrives at NL late enough to turn the phase over within
one octave. The same shape is there with the schematic core, which read
58.3 degrees, and the extracted core's wiring capacitance takes the rest.

A capacitor from PL to NL carries the mirrored half past the replica pair at
high frequency. The GP-to-GN capacitor, which was added to damp the output
stage's resonance near 60 MHz, costs phase margin at this same point, so it
was dropped once the bypass was in.

Attempts
--------

The quick figures come from the stability deck as signoff writes it for
ff_hot (``build/signoff/kelrail.sim.stability/spec/stability/ff_hot/run.sp``
after ``signoff sim signoff/kelrail.toml stability --corner ff_hot``), with the
extracted core from that run, the candidate's bias, summing and output_stage
cells, ``.param vdd=1.98``, the same ``.spiceinit`` and its control block cut
to one CM. They are the least phase margin at CM 1.7 V, 1.8 V and 1.88 V, with
2 pF alone and with 20 kOhm, and the least was at CM 1.8 V every time. The
UGF column is the same deck at ss_hot, CM 1.52 V, 20 kOhm, where the ugf row
has its least value.

.. list-table::
   :header-rows: 1

   * - Cells
     - Phase margin, ff_hot
     - UGF, ss_hot
   * - as before (0.4 pF from GP to GN)
     - 51.1 deg
     - 5.71 MHz
   * - replica pfet 40/0.5
     - 52.4 deg
     -
   * - replica nfet 1/0.5
     - 47.5 deg
     -
   * - GP to GN 0.05 pF, no bypass
     - 55.0 deg
     - 5.66 MHz
   * - bypass 0.45 pF, GP to GN 0.4 pF
     - 56.7 deg
     -
   * - bypass 0.9 pF, GP to GN 0.4 pF
     - 58.3 deg
     - 5.58 MHz
   * - bypass 1.8 pF, GP to GN 0.4 pF
     - 57.1 deg
     -
   * - bypass 0.9 pF, GP to GN 0.8 pF
     - 56.1 deg
     -
   * - bypass 0.9 pF, GP to GN 0.2 pF
     - 60.2 deg
     -
   * - bypass 0.45 pF, nothing from GP to GN
     - 60.6 deg
     - 5.46 MHz
   * - bypass 0.65 pF, nothing from GP to GN
     - 61.5 deg
     - 5.48 MHz
   * - bypass 0.9 pF, nothing from GP to GN
     - 61.9 deg
     - 5.52 MHz
   * - bypass 1.25 pF, nothing from GP to GN
     -
     - 5.58 MHz
   * - bypass 1.8 pF, nothing from GP to GN (kept)
     - 62.3 deg
     - 5.66 MHz
   * - bypass 2.6 pF, nothing from GP to GN
     - 61.2 deg
     - 5.72 MHz

The bypass at 0.9 pF with nothing from GP to GN was run through signoff at
every corner (``signoff sim signoff/kelrail.toml stability -j 2``) and read
62.3 degrees at ff_hot, but ac_loop then gave 5.52 MHz at ss_hot, CM
VDD - 0.1 V with 20 kOhm, against 5.71 MHz before. A larger bypass gives the
UGF back, so 1.8 pF was kept.

Result
------

The kept cells give these stability figures (``signoff sim
signoff/kelrail.toml stability -j 2``), against 51.1, 69.9, 73.7, 68.2 and
68.0 degrees before:

.. list-table::
   :header-rows: 1

   * - Corner
     - ff_hot
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - pm_min_deg
     - 62.3
     - 73.0
     - 74.8
     - 75.1
     - 70.7

The other rows, each the worst over every corner from ``signoff sim
signoff/kelrail.toml BENCH -j 1``:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
   * - gain (ac_open)
     - 71.5 dB, unchanged
     - ff_hot, CM 0.1 V
   * - ugf (ac_loop)
     - 5.66 MHz, was 5.71 MHz
     - ss_hot, CM VDD - 0.1 V, 20 kOhm
   * - pm (ac_loop)
     - 67.7 deg
     - ff_hot, CM VDD - 0.1 V
   * - settle (step)
     - 0.70 us
     - ss_cold, 1.62 V
   * - track (track)
     - 0.84 mV, 0.64 mV at tt
     - ff_hot
   * - op_saturation (op)
     - 31.5 mV
     - ff_cold
   * - swing_high, swing_low (swing)
     - 5.4 mV, 4.3 mV
     - ss_hot, ff_hot, 1.62 V
   * - iq (iq)
     - 178.7 uA
     - tt
   * - psrr, cmrr
     - 60.1 dB, 93.8 dB
     - ss_hot, tt
   * - vref_step, vref_ripple
     - 1.01 us, 19.8 mV
     - ss_cold, ss_hot
   * - startup
     - 0.21 us
     - ss_hot

The output stage's resonance also sits further below unity now. The largest
loop gain between 40 MHz and 300 MHz, from the quick deck at CM 0.5 V to 1.5 V,
went from -1.6 dB to -4.6 dB at ss_hot (CM 1.3 V, 2 pF alone), from -3.1 dB
to -4.3 dB at tt (CM 1.4 V) and from -6.3 dB to -8.3 dB at ff_hot. The slew
row misses at four corners (2.35 V/us at ff_cold), and the previous cells give
the same 2.35 V/us in the slew deck at ff_cold, because the rising edge is set
by the input core's tail handover (note on the slow rising edge).
