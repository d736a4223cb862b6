Loop decks by double injection
==============================

The four loop decks (ac_open, ac_loop, stability and g2_loop) open the loop at
SENSE with two sources at the same point: the series source vinj from SENSE to
OUT, and the current source iinj into OUT. Each point runs two AC analyses.
The voltage run has vinj at 1 V and iinj off, the current run has vinj at 0 V
and iinj at 1 A. The deck writes v(out), v(sense) and i(vinj) of both runs with
wrdata, and benches/loop_gain.py, which signoff runs after the deck as its
post, combines them as Middlebrook showed:

* Tv = -V(out)/V(sense), from the voltage run
* Is = -i(vinj), the current into SENSE's load in the current run (ngspice
  counts a source's current into its + terminal, which is SENSE), and
  Io = 1 - Is, the rest of the injected ampere, into OUT's side
* Ti = Io/Is
* T = (Tv Ti - 1)/(Tv + Ti + 2)

For a driver of open-circuit gain -A and output impedance Zo, with an
admittance Ys on SENSE, this gives Tv = A + Zo Ys, Ti = (1 + A)/(Zo Ys) and
T = A/(1 + Zo Ys), which is the loop gain with SENSE's real load in place. The
single series source of the earlier decks read Tv, so it added the output's
impedance peak times SENSE's admittance to the loop gain (note on SENSE loading
in the unity-gain loop decks). The post forms T as
(Tv Io - Is)/(Tv Is + Io + 2 Is), which also holds where SENSE draws no
current at all, as on the behavioural stand-ins of the unit tests, where T
equals Tv.

The DC checks of ac_open, ac_loop and stability read the operating point that
the voltage run keeps (``.option keepopinfo``), so a point costs two operating
points as before, and not three. The g2_loop deck keeps its own op, because it
refuses a point whose operating point needs source stepping or the transient
fallback.

Files of a run
--------------

.. list-table::
   :header-rows: 1

   * - File
     - Written by
     - Contents
   * - loop_points.txt
     - the deck
     - ``bench NAME``, then one ``point N`` line a point with its CM (or OUT
       level), load and, in stability, the figures it feeds (``for=pm,margin``),
       a ``refused`` line for each refusal of the deck, and ``done`` at the end
   * - loop_N_v.txt, loop_N_i.txt
     - the deck
     - frequency and the complex v(out), v(sense) and i(vinj) of point N in the
       voltage run and the current run (g2_loop adds v(xdut.inn) to the first)
   * - ac_loop.txt
     - the post, ac_loop only
     - frequency, loop gain in dB and unwrapped phase in degrees, in the
       columns that the datasheet's loop plot reads

Figures
-------

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - Definition
   * - ac_open
     - gain_db
     - 20 log10 abs(T) at 0.1 Hz
   * - ac_loop
     - ugf_mhz, pm_deg
     - last frequency where abs(T) falls through 0 dB, and 180 degrees plus
       the unwrapped phase of T there
   * - stability
     - pm_min_deg
     - worst pm_deg over CM 0.1 V to VDD - 0.1 V in 0.1 V steps and VDD - 0.1 V
       itself, 2 pF alone and with 20 kOhm
   * - stability
     - loop_margin_db
     - worst (highest) loop margin over CM 0.1 V, VDD/2 and VDD - 0.1 V, 2 pF
       alone and with 20 kOhm
   * - g2_loop
     - pm_min_deg, ugf_min_mhz
     - worst pm_deg and UGF over OUT 0.1 V, VDD/2 and VDD - 0.1 V, both loads
       (bw_min_mhz and gain_err_pct stay with the deck)

A point's loop margin is the highest of these gains in dB: the gain wherever
the phase passes -180 degrees (T crosses the negative real axis, at any
frequency), and the gain at every local maximum of abs(T) above the first 0 dB
crossing, refined by a parabola through three points in log frequency. A
point whose sweep finds neither gives the gain at its upper end, 10 GHz. The
sweep must reach 1 GHz. ac_loop, stability and g2_loop sweep 0.1 Hz to 10 GHz
at 50 points a decade, and ac_open runs at 0.1 Hz alone. At 1.62 V and 1.98 V, VDD/2 (0.81 V, 0.99 V) is off the 0.1 V grid, so
the deck adds it with both loads for the loop margin alone. Each point prints
one line with its CM, load, UGF, phase margin and loop margin, and where the
loop margin was found (phase crossover, peak or upper end).

The post refuses, with one line that gives the reason and no figure, when a
file is missing, empty or garbled or holds a value that is not finite, when
the two runs' frequency grids differ, when the voltage run does not hold
V(sense) - V(out) at 1 V or the current run does not hold it at 0 V, when the
current run shows no response at OUT, when Tv, Ti or T starts with the wrong
sign (more than 90 degrees from zero at the lowest frequency), when the loop
gain never falls through 0 dB, and when the deck refused a point (OUT more than
50 mV from its target, or no operating point in g2_loop). It then exits with
status 1, which signoff reports as the run's reason. Exchanged runs fail the
first voltage check, and a reversed current source or branch current gives Ti
the wrong sign.

The unit tests (tests/test_loop_gain.py) hold these known answers:

* a loop with a series inductance on its output and a loaded SENSE
  (tests/cases/loop), on which the single injection reads the resonance as a
  loop margin more than 6 dB too high and the combination follows the
  worked-out loop gain within 0.1 dB at every frequency, once from data made in
  Python and once from an ngspice run
* the real ac_loop and stability decks on a stand-in with the same output, and
  the g2_loop deck on a stand-in with a divider on SENSE
* a phase crossover of known gain, a resonance peak above the crossing, and a
  loop with neither, which gives the gain at 10 GHz
* every refusal above, with the injections exchanged and reversed

Old and new decks at every corner
---------------------------------

The old figures come from runs of the single-injection decks as committed
before this change, and the new figures from runs of the decks of this change
in the same configuration. Each cell gives old / new. The runs were:

* old: ``signoff sim signoff/kelrail.toml ac_loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at cmside=-1,0,1 --at cmgap=0.1 -j 2 --out build/runs/old_ac_loop``,
  the same for ac_open (``--out build/runs/old_ac_open``), and
  ``signoff sim signoff/kelrail.toml stability --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/runs/old_stability``,
  the same for g2_loop (``--out build/runs/old_g2_loop``)
* new: ``signoff sim signoff/kelrail.toml ac_loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at cmside=-1,0,1 --at cmgap=0.1 -j 1 --out build/runs/new_ac_loop``,
  the same for ac_open (``--out build/runs/new_ac_open``),
  ``signoff sim signoff/kelrail.toml stability --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/runs/new_stability``
  and ``signoff sim signoff/kelrail.toml g2_loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1 --out build/runs/new_g2_loop``

Open-loop gain at 0.1 Hz, ac_open.gain_db in dB (row gain, at least 70 dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - CM 0.1 V
     - CM VDD/2
     - CM VDD - 0.1 V
   * - tt
     - 83.13 / 82.93
     - 102.46 / 101.33
     - 88.19 / 88.13
   * - ss_cold
     - 89.45 / 89.11
     - 103.38 / 102.30
     - 92.03 / 91.94
   * - ss_hot
     - 76.37 / 76.25
     - 100.44 / 99.35
     - 84.22 / 84.17
   * - ff_cold
     - 86.23 / 85.96
     - 102.85 / 101.71
     - 89.55 / 89.48
   * - ff_hot
     - 71.17 / 71.07
     - 98.23 / 97.01
     - 78.60 / 78.47

Unity-gain frequency, ac_loop.ugf_mhz in MHz (row ugf, at least 5 MHz):

.. list-table::
   :header-rows: 1

   * - Corner
     - CM 0.1 V
     - CM VDD/2
     - CM VDD - 0.1 V
   * - tt
     - 8.573 / 8.625
     - 9.649 / 9.765
     - 8.251 / 8.345
   * - ss_cold
     - 8.281 / 8.328
     - 8.597 / 8.661
     - 8.779 / 8.867
   * - ss_hot
     - 6.196 / 6.228
     - 7.582 / 7.667
     - 5.589 / 5.632
   * - ff_cold
     - 10.963 / 11.033
     - 11.696 / 11.824
     - 10.732 / 10.878
   * - ff_hot
     - 8.560 / 8.652
     - 11.396 / 11.933
     - 6.462 / 6.524

Phase margin, ac_loop.pm_deg in degrees (row pm, at least 55 degrees):

.. list-table::
   :header-rows: 1

   * - Corner
     - CM 0.1 V
     - CM VDD/2
     - CM VDD - 0.1 V
   * - tt
     - 88.85 / 88.69
     - 86.65 / 86.34
     - 72.11 / 71.58
   * - ss_cold
     - 86.60 / 86.41
     - 78.82 / 78.51
     - 73.65 / 73.20
   * - ss_hot
     - 87.35 / 87.20
     - 86.62 / 86.39
     - 74.26 / 73.85
   * - ff_cold
     - 87.37 / 87.19
     - 85.12 / 84.74
     - 70.28 / 69.58
   * - ff_hot
     - 93.89 / 93.72
     - 95.57 / 94.82
     - 67.67 / 66.93

Worst phase margin over CM and load (row stability), and the gain-of-two loop's
worst phase margin (row gain2_pm) and the worst UGF that g2_loop prints beside
it:

.. list-table::
   :header-rows: 1

   * - Corner
     - stability.pm_min_deg
     - g2_loop.pm_min_deg
     - g2_loop.ugf_min_mhz
   * - tt
     - 72.11 / 71.58
     - 81.20 / 81.00
     - 3.809 / 3.815
   * - ss_cold
     - 73.65 / 73.20
     - 81.30 / 81.14
     - 4.201 / 4.208
   * - ss_hot
     - 74.26 / 73.85
     - 82.01 / 81.81
     - 3.025 / 3.029
   * - ff_cold
     - 69.64 / 68.99
     - 80.31 / 80.11
     - 4.406 / 4.412
   * - ff_hot
     - 61.53 / 59.73
     - 82.74 / 82.09
     - 3.155 / 3.142

Every row that these decks fed before keeps its limit. The worst figures
move from 71.17 dB to 71.07 dB (gain, ff_hot, CM 0.1 V), from 5.589 MHz to
5.632 MHz (ugf, ss_hot, CM VDD - 0.1 V), from 67.67 to 66.93 degrees (pm,
ff_hot, CM VDD - 0.1 V), from 61.53 to 59.73 degrees (stability, ff_hot,
CM 1.8 V with 2 pF alone), from 80.31 to 80.11 degrees (gain2_pm, ff_cold) and
from 3.025 MHz to 3.029 MHz (the gain-of-two UGF, ss_hot). g2_loop's
bw_min_mhz and gain_err_pct are unchanged to every printed digit. The model
bench reads both UGFs through the same post, and in the CI run of commit
217b32e model_agree moved from 3.16% to 5.36% at ff_hot, where the
transistors' UGF at VDD/2 rose most (below), and model_ugf from 7.56 MHz to
7.61 MHz at ss_hot.

Where the readings differ
-------------------------

SENSE is lightly loaded at the crossing, where Zo Ys is 0.5% to 1.9% of the
loop gain. The single injection read the loop gain 0.05 dB to 0.19 dB low
there, so the new UGF is higher and the new phase margin lower: the UGF by 0.5%
to 1.7% at tt, ss_cold, ss_hot and ff_cold, and the phase margin by 0.14 to
1.80 degrees over every point of the stability grid at every corner (0.15 to
0.75 degrees in ac_loop). Every phase margin agrees within 2 degrees.

The UGF differs by more than 2% only at ff_hot, by 2.5% to 5.4% over the
stability grid's CMs from 0.2 V to 1.8 V and by 4.7% in ac_loop at CM VDD/2.
There the loop gain falls only 7 dB to 11 dB a decade through 0 dB (14 dB to
19 dB a decade at the other corners), so the same error of 0.15 dB to 0.19 dB
moves the crossing up to three times as far. The phase changes slowly there,
so the phase margin moves by under a degree, except at CM 1.8 V, where the
phase falls faster and the margin moves by 1.5 degrees (20 kOhm) and 1.8
degrees (2 pF alone).

The open-loop gain is 1.1 dB to 1.2 dB lower at CM VDD/2 and up to 0.35 dB
lower near the rails. At 0.1 Hz, Ys is the divider of the select block to REF
(about 210 kOhm), and in ac_open OUT carries only the 2 pF. At VDD/2 Zo Ys is
0.13 to 0.15, so OUT's open-loop resistance is about 30 kOhm there. The true
loop gain includes the divider as a load on OUT, which the single injection
left out. Near the rails Zo Ys is 0.006 to 0.04.

Loop margin
-----------

The row loop_margin (at most -10 dB) is missed at four corners. The figures
below are from the new stability run, in dB, at the six points of the row:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.1 V, 2 pF
     - 0.1 V, 20 kOhm
     - VDD/2, 2 pF
     - VDD/2, 20 kOhm
     - VDD - 0.1 V, 2 pF
     - VDD - 0.1 V, 20 kOhm
   * - tt
     - -15.45
     - -13.67
     - -13.79
     - -14.43
     - -7.37
     - -7.81
   * - ss_cold
     - -18.73
     - -15.54
     - -12.06
     - -12.08
     - -10.14
     - -10.07
   * - ss_hot
     - -16.66
     - -16.00
     - -13.14
     - -13.96
     - -8.02
     - -8.64
   * - ff_cold
     - -15.09
     - -12.32
     - -14.13
     - -14.66
     - -7.81
     - -8.09
   * - ff_hot
     - -15.73
     - -15.84
     - -10.26
     - -11.15
     - -5.48
     - -7.22

The worst point of each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - loop_margin_db
     - CM
     - Load
     - Frequency
     - Where
   * - tt
     - -7.37
     - 1.7 V
     - 2 pF alone
     - 27.5 MHz
     - phase crossover
   * - ss_cold
     - -10.07
     - 1.52 V
     - 2 pF and 20 kOhm
     - 30.9 MHz
     - phase crossover
   * - ss_hot
     - -8.02
     - 1.52 V
     - 2 pF alone
     - 21.4 MHz
     - phase crossover
   * - ff_cold
     - -7.81
     - 1.88 V
     - 2 pF alone
     - 34.2 MHz
     - phase crossover
   * - ff_hot
     - -5.48
     - 1.88 V
     - 2 pF alone
     - 18.7 MHz
     - phase crossover

At every corner the worst point is a phase crossover at CM VDD - 0.1 V,
between 18 MHz and 35 MHz, where the lightly damped pole pair that the design
review records there (finding 27) takes the phase through -180 degrees before
the gain has fallen 10 dB below unity. At CM 0.1 V and VDD/2 the margin is
10.3 dB to 18.7 dB. At VDD - 0.1 V, 2 pF alone is the worse load by up to 1.7 dB
(ff_hot), except at ss_cold, where it is 0.07 dB better. The double-injection
run of the design review (finding 27) gave 6.6 dB (ff_hot), 7.6 dB (tt) and
9.7 dB (ss_cold) below unity at VDD - 0.1 V with 20 kOhm, against 7.2 dB,
7.8 dB and 10.1 dB here.

The stability grid also finds worse points between the row's three CMs, which
the row does not judge (post.log of each corner of the new stability run).
At ff_hot, CM 1.8 V reads -5.0 dB with 20 kOhm (phase crossover at 21 MHz),
and a resonance peak near 50 MHz to 60 MHz reads up to -6.6 dB at CM 0.3 V
with 20 kOhm. At ff_cold a peak near 104 MHz reads -8.4 dB at CM 0.2 V with
20 kOhm, at tt a peak near 82 MHz reads -9.1 dB at CM 0.2 V with 20 kOhm, and
at ss_hot -9.9 dB at CM 0.3 V.

Run time
--------

Each AC run solves its own operating point, and at this size the operating
point costs far more than the sweep: in a hand run of the stability deck at tt
with ngspice's rusage, an op took 1.5 s and an AC run of 276 frequencies 1.6 s,
its own operating point included. A first version of the decks ran an op of
its own before the two AC runs, and stability then took 283 s at tt against
about 150 s for the old deck. Reading the DC checks from the operating point
that the voltage run keeps brought it back. Run side by side with
``signoff sim signoff/kelrail.toml stability --corner tt -j 1`` (the old deck
from a copy of the configuration), the old deck took 150 s and the new one
156 s, and the new run of all five corners at ``-j 2`` took 7.5 minutes (the
old run 9.3 minutes, on a busier machine). Fewer points a decade would save
little for the same reason. Taking every other point of the 50-point sweeps
of all five corners (25 points a decade) kept every phase margin within 0.09
degrees and the two figures within 0.07 degrees and 0.02 dB, but moved a
point's loop margin by up to 0.26 dB, so the decks keep 50.

One ngspice run of the deck that signoff wrote at tt, CM VDD - 0.1 V, took
6.3 s to 6.9 s with the old ac_loop deck and 7.6 s to 7.9 s with the new one,
5.5 s to 6.7 s old and 5.3 s to 6.3 s new for ac_open, and 40 s to 54 s old and
50 s to 62 s new for g2_loop at tt (two runs of each). g2_loop keeps its own op,
so it adds an operating point and a sweep to each of its six points. The new
ac_loop and ac_open runs of all five corners at ``-j 1`` took 90 s and 83 s.
