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
