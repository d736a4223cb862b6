Testbench traps
===============

The bench problems below cost runs before the decks gave trustworthy figures.
The servo traps now concern the CMRR deck alone, because the offset deck reads
OUT - INP of the unity-gain buffer without a servo.

The offset servo first drove INN with an unlimited gain. Near the top rail 15 of
60 seeds found no operating point and one run hung. The servo output is now
limited by a tanh to 1 V about the input, and all 150 offset runs converge.

In ngspice a ternary with a negative branch, such as ``{a>0?-g:0}``, evaluates
to +g. The decks write ``0-g`` instead.

``alterparam`` with an expression of vdd aborts once the sign-off tool has
defined vdd a second time, so the stability and op decks take the supply from
``.csparam supply={vdd}`` and pass plain numbers.

``show`` cuts device names to 21 characters, so ``xmprepsteer1`` to
``xmprepsteer5`` collide in the op report. The op deck also writes the whole
names, and the report accepts a cut column only where every candidate belongs
to the same groups.

With the pfet_01v8 top sources the buffer's gain rose near 90 dB, and the
servo gain of 1000 then stalled the operating point: some offset samples
ended with OUT 34 mV from mid-supply and the CMRR sweep did not finish in
10 minutes. The servo gain is now 100, which still holds OUT within vos/100 of
mid-supply, and all offset samples and the CMRR sweep run (`signoff sim
signoff/kelrail.toml offset --corner tt`, and the same for cmrr).

Operating points of the whole buffer
------------------------------------

Plain Newton finds no operating point of the buffer from a zero start, not
even at tt without mismatch. With ``.nodeset`` on INP, INN and OUT it succeeds
at a few points only, and dynamic gmin stepping took over in all but a handful
of the 300 offset runs at tt and ss_cold, every time with success. That stepping
ends with a full Newton solve at the normal gmin, so its result satisfies the
circuit's own equations. The transient fallback does
not: it stops after a fixed time and once left OUT 5 mV from its DC value. The
offset, gm, start-up and op decks therefore run ``optran 1 1 0 0 0 0`` (Newton and
dynamic gmin stepping only) before ``op``. A failed ``op`` leaves the vectors of
its plot empty, which the decks detect with ``strcmp`` on ``$&out`` and then
print why they refuse the figure.

The offset deck also checks that OUT stays put in a 2 us transient started from
the operating point. The first steps of that transient can kick OUT by tens of
microvolts and back (46 uV for sample 25 at tt, CM 0.1 V), so the check compares
the last point with the first rather than taking the largest excursion.

Control-language traps
----------------------

* A ``meas`` that finds nothing prints a line starting with ``Error``, and the
  sign-off tool then voids the run with the measure's name as the reason, which
  hides the deck's own explanation. The swing, slew and start-up decks run a
  ``meas`` only where it must succeed.
* ``$settled_$line`` does not build a variable name from two parts. The start-up
  deck keeps the settled bias lines in an indexed vector of the ``const`` plot.
* A vector made in one analysis's plot is gone once the next analysis makes a
  new plot. Values carried across analyses go into ``set`` variables or the
  ``const`` plot.
* ``if $rail eq high`` is not a reliable string comparison; ``strcmp`` is.
* A PWL source with a ``dc`` value uses that value in ``op`` and the PWL's value
  at time 0 in the transient's own operating point, which lets the start-up deck
  take the settled bias lines from an ``op`` at full supply.

gm at 1 MHz
-----------

The gm deck first read the AC folding currents at 1 Hz and gave 34.2% at tt,
against 4.39% now that it reads them at 1 MHz (both from ``signoff sim
signoff/kelrail.toml gm_sweep --corner tt``). With the loop open at AC, the
folding nodes swing with the first stage's voltage gain at low frequency, and
the core's output conductance times that swing adds to the pair currents. An AC
sweep from 10 Hz to 10 MHz, run by hand on a copy of that deck, shows the
reading at CM 0 climbing from 70 uS at 10 Hz to 108 uS at 100 kHz and 130 uS
above 0.5 MHz, while at CM 0.16 V it is flat from 10 kHz on. The deck reads gm
at 1 MHz, on the plateau that sets the unity-gain frequency. The one point seen
off the plateau there is CM 0 at ff_hot, where the P pair is close to triode
and the reading goes on rising from 100.5 uS at 1 MHz to 106.9 uS at 10 MHz.

Stand-in
--------

The behavioural stand-in injects VDD's slope through 15.9 nF into 1 Ohm, which
is 2.9 mV at the input during the 10 us supply ramp. That alone kept OUT out of
the 1 mV start-up band until the ramp ended, so the test of a start-up finished
before the ramp's end lowers the injection capacitor.

With the drawn core, dynamic gmin stepping fails at most operating points and
ngspice falls back to true gmin stepping, which takes 3.8 s a point. The gm
sweep then needs about six minutes a corner and ran past its five-minute limit
in the whole run at three corners, so its limit is now 12 minutes. Source
stepping was tried instead: on copies of the tt run decks it gave the same gm
to five digits and the same offset to the microvolt in less than half the time,
but on the gm stand-in it found an operating point that put gm_dev_pct 0.1%
off the hand-worked figure at 1.62 V, which we have not explained, so the decks
keep Newton and gmin stepping.

The gm sweep first ran ``op`` and then ``ac`` at each of its 91 to 100 CM
points, and ngspice's AC analysis solves its own operating point again, so every
point paid for gmin stepping twice (up to six minutes a corner on the drawn
core). The deck now takes the DC values (OUT against INP, both tail currents)
from one ``dc`` sweep over the same points, which starts each point from the
last and takes about 4 s in all, and runs only ``ac`` at each point. On the
first six points at tt, ``op`` and ``ac`` took 15.0 s and ``ac`` alone 8.1 s.
The whole new sweep at tt took 2.0 minutes and printed the same figures as the
last run of the old deck on the same cells, to the last digit (gm_flat 5.64%,
gm 128.0 uS to 138.9 uS, N tail 0.36 nA at CM 0.1 V). Both were run by hand on
the deck that ``signoff sim signoff/kelrail.toml gm_sweep --corner tt`` writes.

On the drawn core that DC sweep was no cheaper than the AC points. Its
continuation failed at every point, each point was solved again with gmin
stepping, and a corner still took six minutes or more. The deck now has no DC
sweep and starts each AC point from the last solution through nodesets (note on
the speed of the gm sweep).

False DC solution in the CMRR servo
-----------------------------------

After the select block went in, the CMRR bench gave no figure at tt: its DC
sweep found, at CM 0.12 V alone, a solution with OUT 8.9 mV from mid-supply and
SENSE 0.46 V below ground, so the offset there read 685 mV. The servo is an ideal
source that could move SENSE up to 1 V from the input, far enough to forward-bias
the select gates' junctions and hold a second equilibrium that the real buffer,
whose SENSE is OUT, never reaches. The servo's range is now 0.1 V with the same
gain of 100, and the bench reads 93.1 dB at tt
(``signoff sim signoff/kelrail.toml cmrr --corner tt``).

Attempts listed as out of reach
-------------------------------

The first release run (``signoff run signoff/kelrail.toml --release`` on commit
71d1d3f) ended SIGNOFF FAIL because the slew row's ``out_of_reach`` listed its
three attempts as sentences. signoff reads each entry as the path of a record
file. The attempts are now files in doc/attempts/, and the next release run
ended SIGNOFF OPEN with the slew row out of reach.


Results table at one corner and a missed row
--------------------------------------------

On a fresh clone ``make`` stopped at its last step, the results table at tt,
with "no figures from slew". scripts/results_table.py took any non-zero exit of
``signoff sim`` as a bench without a result, but signoff sim also exits 1 when
a row misses its limit, and the slew row misses at tt (2.78 V/us in that run,
against 4 V/us). The table now reads the bench's values.csv, which it deletes
before each run so that an old file cannot stand in. It prints every row that
the bench feeds with its figure and a status (met, missed, recorded only), and
it fails only where a row of the bench has no value at all.
