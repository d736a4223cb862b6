Bench runs
==========

This page keeps the whole sign-off runs behind the README's figures, the CI
times, and the figures of single benches that were run by hand on the way.

Sign-off runs and CI times
--------------------------

The release run of the buffer before the loop decks changed was
``signoff run signoff/kelrail.toml --release`` on commit 28ed75c. It took
16.3 minutes on 8 cores and printed, as its verdict lines::

    PASS  lock         2 of 2 items passed, 0 s
    OPEN  spec         26 of 27 items passed, 929 s
            fail slew: 2.34945 V/us (at least 4) at ff_cold vdd=1.62; 5 values from 2.3495 to 4.8886, 4 outside [open: ...]
    PASS  faults       1 of 1 items passed, 46 s
    SIGNOFF OPEN kelrail (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

An earlier release run on commit 71d1d3f had listed the slew row's three
attempts by description instead of by file, which signoff refused, so it
printed SIGNOFF FAIL for that alone. Its figures were the same except for
cmrr, whose servo then found a false DC solution at one CM (mended in commit
28ed75c, see the note on bench traps).

The drawn core was signed off on its own by
``signoff run signoff/input_core.toml`` on commit 9d04103 (SIGNOFF PASS, 19.4
minutes with 5 cores while other runs shared the machine).

The README's figures come from the CI run of commit 217b32e below, the first
with the loop decks by double injection and the faster gm sweep. Its
``signoff run signoff/kelrail.toml`` printed, as its verdict lines::

    OPEN  spec         26 of 28 items passed, 1203 s
            fail slew: 2.34945 V/us (at least 4) at ff_cold vdd=1.62; 5 values from 2.3495 to 4.8886, 4 outside [open: ...]
            fail loop_margin: -5.47625 dB (at most -10) at ff_hot; 5 values from -10.069 to -5.4763, 4 outside [open: ...]
    PASS  faults       1 of 1 items passed, 89 s
    SIGNOFF OPEN kelrail (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals

and its ``signoff run signoff/input_core.toml`` ended SIGNOFF PASS. The lock
shows as not applicable there because a clean clone has no shared lock beside
it; ``signoff lock`` in the working tree passes.

Whole CI runs (``.ci/run`` on a clean clone with an empty HOME, 8 cores):

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - Outcome
   * - c8ba184, model and gain of two
     - 1,672 s
     - passed
   * - 05096e0
     - 1,616 s
     - passed, 283 unit tests, input_core SIGNOFF PASS, kelrail SIGNOFF OPEN
       with the slew row alone open
   * - 217b32e, loop decks by double injection, faster gm sweep
     - 1,527 s
     - passed, 332 unit tests, input_core SIGNOFF PASS, kelrail SIGNOFF OPEN
       with slew and loop_margin open
   * - 9fc336d, docs and pending reasons only since 217b32e
     - 1,617 s
     - passed, the same verdicts, and a results table identical to the
       one from 217b32e (kelrail rows 1,283 s)
   * - 0a5cf49, documents and the pending list only since 9fc336d
     - 676 s
     - passed, 332 unit tests, the same verdicts, and a results table
       identical to the one from 217b32e (kelrail rows 483 s). No bench
       changed, and why this run took under half the time was not looked
       into.

The run of 217b32e is still over its 20-minute budget. Its parts took 15 s for the
Python environment, 71 s for the unit tests, the layout and the model, 148 s
for ``signoff run signoff/input_core.toml`` (the gm sweep at five corners and
the loop fault in 66 s and 81 s, against 317 s to 427 s before), and 1,293 s
for ``signoff run signoff/kelrail.toml``, of which 1,203 s in its rows and
89 s in the capacitor fault. From the start and end times of its run folders,
the rows took about 8,700 CPU seconds (the model bench not counted), and all
8 cores were busy for the first 960 s, so the run is bound by CPU, not by the
order of its runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU seconds
   * - offset
     - 750
     - 5,103
   * - stability
     - 5
     - 1,178
   * - cmrr
     - 1
     - 480, the last run to end
   * - startup
     - 30
     - 353
   * - g2_loop
     - 5
     - 312
   * - gm_sweep
     - 5
     - 273
   * - the other 14 benches
     - 86
     - 1,039

An offset run alone at ff_cold (one sample, CM 0.1 V) took 5.5 s: 3.3 s in
``op``, where ngspice's dynamic gmin stepping fails and true gmin stepping
then converges, 0.9 s in the 2 us transient, and the rest in reading the
netlist twice. In hand runs on that run's deck, neither more Newton iterations
(itl1 of 300 and 1,000) nor gminsteps of 10 to 50 avoided gmin stepping, and
the KLU solver saved 0.4 s but moved vos_mv in its sixth digit. The CMRR
sweep falls back to gmin stepping at every one of its 91 points, and a higher
itl2 (500) made a slice of it four times slower and moved its offsets in the
fifth digit. Bringing CI under 20 minutes therefore needs each operating
point of the offset, stability and CMRR benches started from a near solution,
as the gm sweep now does, which is not done yet.

``make`` alone, the README's first command, was run on another clean clone
of commit 217b32e with an empty HOME (``env HOME=$(mktemp -d) make``). It
exited 0 after 1,008 s on 8 cores. Most of that time went to the results
table at tt, which runs every bench once. That table printed every row with
a value, and two of them as missed: slew (2.781 V/us) and loop_margin
(-7.369 dB).

Conditions of the results
-------------------------

The iq and psrr benches hold INP at VDD/2, the track bench ramps its
triangle in 50 us each way, and every bench sinks exactly 5 uA into IBIAS.
To see how the figures move away from those conditions, copies of five decks
were run by hand on the tree of commit 85bf7a0, each changed only as listed:

- iq, with INP at a parameter cm
- psrr, with INP at CM cmgap above VSS or under VDD (cmside -1 or 1), or at
  VDD/2 (cmside 0), as in ac_loop
- track, with ramps of 20 us, judged from 10 us to 50 us
- gm_sweep and ac_loop, with the IBIAS source at a parameter ibias

The copies, and a configuration that adds the crossing corners of
benches/outside_ci.toml to the locked ones, were kept under build/conditions/
and are not committed. As in CI, the input core was simulated from its
extraction and the other blocks as schematics. In the commands, ALL stands
for the five locked corners and the six crossing corners::

    signoff sim build/conditions/conditions.toml iq --corner tt --at cm=0.10,0.15,...,1.70 --samples 0 -j 6 --out build/conditions/runs/iq_tt_cm
    signoff sim build/conditions/conditions.toml psrr --corner ALL --at cmside=-1,0,1 --samples 0 -j 6 --out build/conditions/runs/psrr_cm
    signoff sim build/conditions/conditions.toml psrr --corner ALL --at cmside=-1,1 --at cmgap=0.05 --samples 0 -j 6 --out build/conditions/runs/psrr_edge
    signoff sim build/conditions/conditions.toml psrr --corner ff_hot,ff_1v62_hot,ff_hot_high_passives --at cmside=1 --at cmgap=0.05,0.1,0.125,0.15,0.175,0.2 --samples 0 -j 6 --out build/conditions/runs/psrr_top2
    signoff sim build/conditions/conditions.toml track --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 5 --out build/conditions/runs/track_20us
    signoff sim build/conditions/conditions.toml gm_sweep --corner ALL --at ibias=5u,4.5u,4u --samples 0 -j 6 --out build/conditions/runs/gm_ibias
    signoff sim build/conditions/conditions.toml ac_loop --corner ALL --at ibias=5u,4.5u,4u --samples 0 -j 6 --out build/conditions/runs/ugf_ibias

The iq sweep ran every 50 mV from 0.1 V to 1.7 V. Every run gave a figure.
Where a copy ran at its deck's own condition it gave the CI run's figure
(iq 178.74 uA at CM 0.9 V, psrr 60.35 dB at ss_hot and CM VDD/2, ugf
5.632 MHz at ss_hot and gm_flat 7.48% at ss_hot with 5 uA).

Supply current at tt
~~~~~~~~~~~~~~~~~~~~

=======  ======  =======  ======  ======  ======  ======  ======  ======  ======
CM (V)   0.1     0.5      0.9     1.1     1.2     1.3     1.4     1.5     1.7
=======  ======  =======  ======  ======  ======  ======  ======  ======  ======
iq (uA)  173.8   177.9    178.7   179.4   182.7   196.9   214.1   215.8   200.5
=======  ======  =======  ======  ======  ======  ======  ======  ======  ======

The current is within 6 uA of its mid-supply value up to CM 1.1 V, rises
through the handover and peaks at CM 1.5 V, the highest point of the sweep.

PSRR at 10 kHz
~~~~~~~~~~~~~~

In dB, against the stretch row's 55 dB:

====================  ======  ======  ======  ===========  ============
Corner                0.05 V  0.1 V   VDD/2   VDD - 0.1 V  VDD - 0.05 V
====================  ======  ======  ======  ===========  ============
tt                    61.61   61.66   62.21   60.58        56.29
ss_cold               61.14   61.17   61.53   60.99        58.46
ss_hot                59.33   59.36   60.35   57.56        52.97
ff_cold               63.46   63.49   63.74   62.65        58.44
ff_hot                61.59   61.68   62.20   46.37        39.65
ss_1v98_cold          61.54   61.57   62.60   61.61        58.26
ss_1v98_hot           59.69   59.72   61.09   57.60        52.57
ff_1v62_cold          62.97   63.00   63.28   61.42        58.08
ff_1v62_hot           61.13   61.28   61.48   45.81        39.13
ff_hot_high_passives  59.51   59.60   60.11   46.41        39.95
ss_cold_low_passives  63.21   63.25   63.68   62.85        59.76
====================  ======  ======  ======  ===========  ============

Near VDD at ff and 125 C:

====================  ======  =======  ======  =======  ======
CM under VDD          0.1 V   0.125 V  0.15 V  0.175 V  0.2 V
====================  ======  =======  ======  =======  ======
ff_hot                46.37   50.11    53.83   57.05    59.41
ff_1v62_hot           45.81   49.51    53.18   56.38    58.61
ff_hot_high_passives  46.41   50.00    53.48   56.31    58.17
====================  ======  =======  ======  =======  ======

The stretch row is missed at every 125 C corner near VDD, at ff from CM
VDD - 0.15 V up to VDD - 0.05 V, the highest CM run, and at ss at CM
VDD - 0.05 V. It stands on signoff/pending as psrr_cm_top, and its cause at ff
is in the note on supply rejection near the top of the input range.

Tracking with 20 us ramps
~~~~~~~~~~~~~~~~~~~~~~~~~

=======  =====  =======  ======  =======  ======
Corner   tt     ss_cold  ss_hot  ff_cold  ff_hot
=======  =====  =======  ======  =======  ======
err_mv   1.539  1.369    1.870   1.359    2.346
=======  =====  =======  ======  =======  ======

With the deck's own 50 us ramps the CI run of commit 217b32e gave 0.6347 mV
at tt and 1.093 mV at ff_hot, its worst corner.

Bias current
~~~~~~~~~~~~

gm_flat (%, against at most 15) and the lowest UGF over CM 0.1 V, VDD/2 and
VDD - 0.1 V (MHz, against at least 5) with IBIAS at 5 uA, 4.5 uA and 4 uA.
Every lowest UGF is at CM VDD - 0.1 V except those marked (a) at CM 0.1 V and
(m) at VDD/2.

====================  =====  ======  =====  ==========  =========  =========
Corner                gm 5   gm 4.5  gm 4   UGF 5       UGF 4.5    UGF 4
====================  =====  ======  =====  ==========  =========  =========
tt                    5.64   7.47    12.68  8.345       7.518      6.366
ss_cold               7.02   9.84    13.97  8.328 (a)   7.479 (m)  6.343
ss_hot                7.48   5.04    9.32   5.632       5.158      4.618
ff_cold               7.29   11.34   16.49  10.878      9.333      7.803
ff_hot                6.97   7.04    13.17  6.524       5.931      4.992
ss_1v98_cold          8.26   6.10    8.46   8.732 (a)   7.985 (a)  7.225 (a)
ss_1v98_hot           10.75  7.81    5.86   5.556       5.114      4.641
ff_1v62_cold          13.26  17.53   23.00  9.282       7.863      6.462
ff_1v62_hot           6.53   11.57   18.34  6.575       5.610      4.616
ff_hot_high_passives  6.94   7.04    13.18  5.538       5.033      4.237
ss_cold_low_passives  7.01   9.84    13.97  10.920 (a)  9.549      7.933
====================  =====  ======  =====  ==========  =========  =========

With 4.5 uA gm_flat fails at ff_1v62_cold alone. With 4 uA it also fails at
ff_cold and ff_1v62_hot, and the UGF fails at every 125 C corner, lowest at
ff_hot_high_passives. The phase margin stays at 66.5 degrees or more in every
one of these runs. No current above 5 uA was run.

Bench figures at tt and ss_cold
-------------------------------

These are the figures of the offset, swing, start-up, operating-point, gm and
slew benches on the schematic netlists of the four blocks as they stood when
the benches were rewritten. Each table names the command that made it. The
other corners and the crossings are judged by ``signoff run`` and recorded by
``make crossings`` (doc/crossings.rst).

Offset
~~~~~~

The offset bench reads OUT - INP of the unity-gain buffer at the row's CM. At
CM 0 and CM VDD a 0.1 V source in the feedback path keeps OUT 0.1 V inside the
rail while both inputs sit on it, and the figure is OUT - INP less that source.
The runs were

    signoff sim signoff/kelrail.toml offset --corner tt --samples 30 -j 2 --out build/runs/offset_tt
    signoff sim signoff/kelrail.toml offset --corner ss_cold --samples 30 -j 2 --out build/runs/offset_ss_cold

Every one of the 300 runs gave a figure, and none was refused. The mean and
sigma below were worked out from the 30 values that each condition printed.

=======  ===========  ======  ========  =============  =============  ===========
Corner   CM           Mean    Sigma     Mean - 3 sig.  Mean + 3 sig.  Limit
=======  ===========  ======  ========  =============  =============  ===========
tt       0            -0.743  2.165     -7.238         5.751          12
tt       0.1 V        -0.722  2.156     -7.190         5.745          12
tt       VDD/2        -0.643  2.049     -6.790         5.503          9
tt       VDD - 0.1 V  -0.200  2.277     -7.030         6.629          12
tt       VDD          -0.195  2.265     -6.989         6.599          12
ss_cold  0            -0.728  2.293     -7.608         6.151          12
ss_cold  0.1 V        -0.718  2.285     -7.573         6.138          12
ss_cold  VDD/2        -0.647  2.233     -7.345         6.051          9
ss_cold  VDD - 0.1 V  -0.230  2.407     -7.452         6.992          12
ss_cold  VDD          -0.223  2.390     -7.394         6.948          12
=======  ===========  ======  ========  =============  =============  ===========

All figures are in mV. Both rows are met at both corners: offset_mid at
-6.79 mV (tt) and -7.35 mV (ss_cold), offset_rail at -7.24 mV and -7.61 mV,
both at CM 0.

A planted 5 mV source between INP and the buffer's input must move the figure
by -5 mV and make it negative at CM 0. The unit test
``test_planted_input_offset_on_the_real_cells`` does this on the real cells at
tt and reads the shift within 0.1 mV.

Other benches
~~~~~~~~~~~~~

=========================  =======  =========
Figure                     tt       ss_cold
=========================  =======  =========
swing.gap_high_mv          4.587    4.088
swing.gap_low_mv           2.201    1.553
startup.startup_us         none     none
op.sat_margin_mv           34.85    57.4
gm_sweep.gm_dev_pct        4.393    6.616
gm_sweep.gm_mean_us        134.8    138.6
gm_sweep.in_tail_ua_cm0p1  0.00038  0.000013
slew.slew_min_vus          1.855    1.724
=========================  =======  =========

The runs were these, with ``--corner ss_cold`` and ``--out build/runs/NAME_ss_cold``
for the second column where the corner is not listed:

    signoff sim signoff/kelrail.toml swing --corner tt -j 1 --out build/runs/swing_tt
    signoff sim signoff/kelrail.toml startup --corner tt,ss_cold -j 1 --out build/runs/startup
    signoff sim signoff/kelrail.toml op --corner tt,ss_cold -j 1 --out build/runs/op
    signoff sim signoff/kelrail.toml gm_sweep --corner tt -j 1 --out build/runs/gm_tt
    signoff sim signoff/kelrail.toml slew --corner tt -j 1 --out build/runs/slew_tt

The start-up runs give no figure: at the end of each run, 20 us after the
ramp, VREF is 47% short of its settled value at tt and 88% short at ss_cold,
and at ss_cold with CM 0.4 V OUT is still 3.7 mV from INP (the note on VREF
start-up). The least saturation margin is that of the switch mirror's cascode
(xmnswco1) at CM VDD - 0.1 V at tt and of its output device (xmnswo1) at
ss_cold. The slew figure is the rising edge, and the falling edge slews at
8.76 V/us at tt and 7.67 V/us at ss_cold (the note on the slow rising edge).

Other corners
~~~~~~~~~~~~~

The same benches at the three other corners, from

    signoff sim signoff/kelrail.toml BENCH --corner ss_hot,ff_cold,ff_hot -j 2 --out build/runs/BENCH_others

for BENCH in op, swing, slew, gm_sweep and startup:

===================  =======  =======  =======
Figure               ss_hot   ff_cold  ff_hot
===================  =======  =======  =======
op.sat_margin_mv     -69.56   42.72    -175.4
swing.gap_high_mv    7.22     3.457    523.5
swing.gap_low_mv     9.528    1.388    559.6
slew.slew_min_vus    4.296    1.188    5.143
gm_sweep.gm_dev_pct  6.642    7.801    16.35
startup.startup_us   none     none     none
===================  =======  =======  =======

Again no start-up run gives a figure: VREF ends 34% short of its settled value
at ss_hot, 45% at ff_cold and 17% at ff_hot. At ff_hot the gm sweep's worst
point is CM 0, where the P pair is close to triode, and there the reading still
depends on the frequency at 1 MHz: by hand on a copy of that run's deck it is
92 uS from 10 kHz to 100 kHz, 100.5 uS at 1 MHz and 106.9 uS at 10 MHz, against
about 123 uS in mid-range.

The offset rows at those three corners, from ``signoff sim signoff/kelrail.toml
offset --corner ss_hot,ff_cold,ff_hot --samples 30 -j 2 --out
build/runs/offset_others``, are met with every one of the 450 runs giving a
figure: offset_mid at -7.32 mV and offset_rail at -7.57 mV at worst, both at
ff_cold (the second at CM 0).

At ff_hot the swing rows run at 1.62 V, the fast-and-hot point of the output
headroom rules, where the open-loop gain has collapsed (38.6 dB at CM VDD -
0.1 V in doc/crossings.rst). There OUT - INP leaves its band 0.29 V above and
0.25 V below mid-supply.
