Speed of the gm sweep
=====================

The gm sweep reads the total input gm at 1 MHz at every CM point from 0 V to
VDD in 20 mV steps, with the extracted core loaded by the real summing stage.
Each point is one AC analysis, and ngspice solves the operating point of every
AC analysis again from scratch. Plain Newton never finds that operating point
of the whole buffer from ngspice's own starting values, so the deck of commit
06ba3d1 paid for gmin stepping at every point. The deck now starts each point
from the solution at the point before it. It takes about a tenth of the time a
corner and gives the same figure.

How the deck starts each point
------------------------------

ngspice has no command that keeps an operating point for the next analysis,
and its ``op``, ``dc`` and ``ac`` set every junction to its default start
before the first iteration. What does carry over is a nodeset, which holds a
net at its value through the first iterations and then lets Newton run free.
The deck holds the 17 nets that it names itself (INP, INN, OUT, IBIAS, the
seven bias lines, the four folding nodes, GP and GN) at parameters, and sets
the parameters to the last solution with ``alterparam`` before a ``reset``.
The reset parses the deck again, which takes about 0.27 s, three times an AC
point, so the nodesets are renewed every second point. In hand runs of the
decks that signoff wrote at tt and ff_hot, a renewal at every point needed as
many gmin fallbacks and took 25% to 30% longer.

``.option keepopinfo`` keeps each AC analysis's own operating point as a plot,
and the deck takes OUT - INP and both tail currents from it, so the DC sweep of
that deck is gone. That sweep was no cheaper than the AC points. On the
drawn core its continuation failed at every point, even in steps of 0.1 mV,
and each point was solved again from scratch with gmin stepping (91 points at
tt, 39 of them with true gmin stepping). At tt the continuation does work when
its first point was found by Newton from nodesets on every net, but not after a
point found with gmin stepping. We have not found why.

The sweep runs from mid-supply down to 0 V and then from mid-supply up to VDD,
so that the first point and both legs start where the buffer works normally
rather than at a rail, where the output stage saturates. The first point is
solved with gmin stepping from scratch, as before. Every point runs with
``optran 1 1 0 0 0 0``, so Newton is tried first, then gmin stepping from
scratch, and a point that needs source stepping or the transient fallback is
refused as before.

At some points Newton misses even from the exact solution at the same CM,
because the core's inner nets still start from ngspice's defaults and only its
ports are held. This was checked at ss_cold, CM 0.7 V, and at ff_hot, CM 1.8 V.
With the 16 inner nets of the core held as well, Newton converged at ff_hot
in 29 iterations. The deck does not hold them. signoff gives the extracted
core's inner nets their schematic names, but under a layout fault only the
labelled ports keep theirs, and reading the value of a missing net is an error
that voids the run. Those points fall back to gmin stepping. The fallbacks lie
in the handover and towards VDD (at ss_cold at CM 0.58 V to 0.76 V and 1.56 V
to 1.62 V, at ff_cold between 1.0 V and 1.56 V and at 1.98 V), and they take
most of each run's time.

============  ======  =============================  ============
Corner        Points  Solved with gmin stepping      Resets
============  ======  =============================  ============
tt            91      6 (2 of them true gmin)        46
ss_cold       82      13 (13)                        41
ss_hot        82      5 (0)                          41
ff_cold       100     16 (8)                         50
ff_hot        100     16 (0)                         50
============  ======  =============================  ============

The counts are from the run logs of the new deck's timing runs below. The
old deck started gmin stepping in all 182 analyses at tt (the DC sweep
and the AC points) and needed true gmin stepping in 79 of them, 154 of 164 at
ss_cold.

Old and new deck
----------------

The old column is the deck of commit 06ba3d1, run on a copy of the
worktree with ``signoff sim signoff/kelrail.toml gm_sweep --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/runs/old_kelrail``. Its time
a corner is from its run folders, while hand runs of ngspice shared the
machine (load 4 to 7 on 8 cores). The new column is
``signoff sim signoff/kelrail.toml gm_sweep --corner CORNER -j 1 --out
build/runs/final_kelrail_CORNER``, one corner at a time with the machine
otherwise at a load of about 1, wall time from ``/usr/bin/time``.

=========  ================  ================  ===============  ===============  ========  ========
Corner     gm_dev_pct, old   gm_dev_pct, new   gm_mean_us, old  gm_mean_us, new  Old       New
=========  ================  ================  ===============  ===============  ========  ========
tt         5.6418            5.6425            135.65           135.65           532 s     39 s
ss_cold    7.0316            7.0160            139.02           139.02           679 s     57 s
ss_hot     7.4801            7.4802            119.39           119.39           448 s     33 s
ff_cold    7.3012            7.2889            145.54           145.55           681 s     66 s
ff_hot     6.9677            6.9703            121.08           121.08           443 s     54 s
=========  ================  ================  ===============  ===============  ========  ========

The largest difference is 0.016 points at ss_cold, against the bar of 0.3
points. It comes from where Newton stops inside its tolerances, since the two
decks reach each point by different paths (gm_min_us, for instance, moved from
129.24 uS to 129.27 uS at ss_cold). gm_flat is still worst at ss_hot, 7.48%.

signoff/input_core.toml gives the same figures as signoff/kelrail.toml, to
every printed digit, with either deck. The old deck took 579 s, 624 s, 375 s,
642 s and 399 s at tt, ss_cold, ss_hot, ff_cold and ff_hot (``signoff sim
signoff/input_core.toml gm_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
--out build/runs/old_input_core``), and the new one 37 s, 55 s, 32 s, 62 s and
51 s (``signoff sim signoff/input_core.toml gm_sweep --corner CORNER -j 1 --out
build/runs/final_input_core_CORNER``, one corner at a time). The bench's limit
is now 3 minutes in both configurations, against the slowest corner's 66 s run
alone.

The loop fault
--------------

tests/faults/loop_feed_halved.patch was applied with ``patch -p1`` to a plain
copy of the worktree in /tmp, ``make layout model`` was run there, and then
``signoff sim signoff/input_core.toml gm_sweep --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` with each deck. The fault is caught at
every corner with either deck.

=========  ==========  ==========  ========
Corner     Old deck    New deck    New, s
=========  ==========  ==========  ========
tt         44.889%     44.893%     34
ss_cold    46.843%     46.846%     49
ss_hot     36.146%     36.152%     29
ff_cold    55.015%     55.019%     68
ff_hot     46.025%     46.024%     51
=========  ==========  ==========  ========

The five corners took 21 minutes 55 s with the old deck and 121 s with the new
one, both at ``-j 2``.

Other benches of the buffer
---------------------------

Each bench below was run at every corner, one run at a time, with
``signoff sim signoff/kelrail.toml BENCH --corner CORNER -j 1`` (offset with
``--samples 0 --at cmside=-1 --at cmgap=0``, start-up with ``--at cmside=-1
--at cmgap=0.1``), while other runs shared the machine at a load of 1 to 4,
and the table gives the slowest corner. A time includes
signoff's own set-up of each run, a few seconds (g2_parts, the shortest, took
4.7 s in all). The runs a ``signoff run`` count every corner and parameter set
of the bench's rows, and for the model bench the planted capacitor fault's
rerun of model_ugf. The loop benches (ac_loop, ac_open, stability, g2_loop)
are left out.

============  ===========  ==============  ==============
Bench         Slowest      Seconds a run   Runs a signoff
                                           run
============  ===========  ==============  ==============
offset        ss_cold      12.9, now 9.4   750
gm_sweep      ff_cold      66 (was 681)    15
model         ss_cold      68.5            10
startup       ss_cold      13.1            30
cmrr          tt           344.3           1
slew          ss_cold      24.2            5
vref_step     tt           19.6            5
noise         tt           19.5            5
track         ss_cold      18.4            5
step          ss_cold      17.4            5
swing         ss_cold      17.1            5
g2_step       tt           14.4            5
vref_ripple   tt           13.0            5
psrr          tt           12.0            5
op            ss_cold      11.2            5
iq            tt           9.7             1
g2_parts      ff_hot       5.7             5
============  ===========  ==============  ==============

The offset bench is by far the largest share of a ``signoff run``: 750 runs of
about 10 s each. Its transient, which checks that the operating point stays
put, solved its own operating point again from scratch, which cost as much as
``op`` itself (3.8 s of a 10.5 s run by hand at tt, CM 0). The deck now holds
that operating point with ``.ic`` on 17 nets (INP, OUT, SENSE, IBIAS and the
buffer's bias lines, folding nodes, GP and GN) at the values that ``op`` found.
They are set before a ``reset``, each in two parameters so that no digit is
lost to the six that ngspice passes. ``.ic`` acts in the transient's operating
point alone, so ``op`` and vos_mv are unchanged, and the transient now starts
from the point that ``op`` found rather than from one found again. The test
stand-ins that the offset deck runs on got these inner nets, on 1 MOhm each,
because ``.ic`` on a net that does not exist is an error in ngspice.

At ss_cold, CM 0, one run went from 12.9 s to 9.4 s (``signoff sim
signoff/kelrail.toml offset --corner ss_cold --samples 0 --at cmside=-1 --at
cmgap=0 -j 1``, old deck on the copy of commit 06ba3d1). With ``--samples 0``
at all five CMs and all five corners, the 25 values of vos_mv are the same to
every printed digit with both decks, and the largest drift over the 2 us
transient is 6.0 nV with the new deck against 0.15 nV with the old, both far
under the 20 uV limit (``signoff sim signoff/kelrail.toml offset --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at cmside=-1,1 --at cmgap=0,0.1
-j 2``, and the same with ``--at cmside=0``). Four mismatch samples at ff_hot,
CM VDD, gave the same samples (-1.76 mV to 0.58 mV) and the same 3-sigma bounds
(-3.4517 mV and 3.1318 mV) with both decks (``--samples 4 --at cmside=1 --at
cmgap=0``). The whole 750 runs were not run with either deck.

The cmrr bench is a single run of 344 s at tt. Its DC sweep falls out of
continuation at every point and solves each one again with gmin stepping (91
of 91 points, 54 with true gmin stepping), as the gm deck's sweep did. It is
left as it is, because the fix that works for the gm sweep needs an AC
analysis at each point. The psrr, noise and g2_parts benches also solve an
operating point twice (``op`` and then ``ac`` or ``noise``), which costs a few
seconds in 5 runs each, and they are left as they are.

Traps met on the way
--------------------

* A failed analysis prints a line starting with ``Error`` even where the deck
  goes on to recover, and signoff voids such a run. A deck that tries Newton
  alone and then retries with gmin stepping is therefore voided, so the deck
  lets ``optran`` run both in one analysis.
* ``$&name`` passes six significant digits, whatever numdgt says.
* ``.if`` in the offset deck, wherever it was put, made the SKY130 model files
  fail to parse (undefined parameters such as rrdl), so a nodeset cannot be
  switched on for the second analysis only.
* A nodeset on a net that does not exist is a warning and is ignored, and a
  ``.ic`` on one is an error.
