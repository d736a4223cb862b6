Design review
=============

The table keeps each fault found in the plan before the first circuit was
drawn, with the case that shows it, how bad it is, what was changed, and the
test or run that covers it. The figures in the table are hand calculations
from the plan. Measured figures are in the sections below, each with the
command that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Above the handover the loop sees the P-pair current as M·Iref less the
       switch current. A plain copy of the tail sits near 1 V of drain voltage
       while the real tail sits at one saturation voltage, so the copy is 7% to
       15% off. The law is steep there (slope about -5.6 at a = 0.1), which cuts
       the N tail by a third at ss_hot, CM = VDD - 0.1 V. gm at the top falls to
       0.7 to 0.8 of mid and UGF at cmside = 1 reads 4.1 to 5.0 MHz.
     - blocker
     - The subtracted M·Iref comes from a scaled tail that drains through a
       scaled switch replica with its gate at VREF in the same well. The
       switch-current mirror is cascoded.
     - gm_sweep at every corner; ac_loop at cmside = 1; the op bench prints tail,
       replica and switch currents at CM 0.1 V and VDD - 0.1 V.
   * - 2
     - The handover headroom at ss_cold used a pfet_01v8_lvt threshold of
       0.57 V where the model gives 0.70 V, and left out the N tail's drain
       voltage and body effect. The stack then needs 1.63 V to 1.71 V at 1.62 V
       and gm sags by up to 40% in the handover.
     - blocker
     - Both ends of the handover are budgeted with the model thresholds and body
       effect, with the P tail and the switch at low saturation voltage and the
       N pair entering in weak inversion.
     - gm_sweep at ss_cold; op bench at ss_cold (N-tail VDS - Vdsat).
   * - 3
     - With a 30 um² P pair (10.9 mV·um) the pair alone gives a 3 sigma offset
       near 8.4 mV at VDD/2, and the folding loads enter multiplied by 3 to 5,
       about 18 mV against the 9 mV limit.
     - blocker
     - P pair of at least 120 um² a device (built: 8 fingers of 30/0.5),
       top folding sources of pfet_01v8 at 960 um² a side (8 fingers of 30/4)
       and a bottom mirror of nfet_01v8 at 300 um² a side (5 fingers of 15/4),
       sigma targets 2.2 mV at mid-supply and 3.0 mV at the rails.
     - offset with 30 seeds at every locked CM; offset table by device group;
       stability at ff_cold for the mirror doublet.
   * - 4
     - At ff_hot the pfet_01v8_lvt threshold is about 0.2 V. With the P-pair
       well on its source the pair keeps 0.10 V of drain headroom at CM = 0,
       and the output pfet's gate sits only 0.23 V to 0.29 V under VDD, which
       drops the top cascode out of saturation and costs about 20 dB of gain.
     - blocker
     - P-pair well tied to VDD. The output pfet's half was closed later by
       running the output stage at about 70 uA with regulated top cascodes
       (finding 12 and the note on gain at 125 C).
     - gm_flat at ff_hot from CM = 0; gain at every corner; op_saturation at
       every corner.
   * - 5
     - At gm/ID near 7 the class-AB loop needs about 1.82 V at ss_cold, so Iq
       falls to about 7 uA, the second pole to about 12 MHz, and phase margin
       below 55 degrees.
     - major
     - Output devices in weak to moderate inversion with Iq near 20 uA,
       floating pfet and its replica in wells tied to their sources, replicas
       in weak inversion.
     - op bench at ss_cold; stability and track at ss_cold.
   * - 6
     - A mid-supply servo hides the loaded output stage. At ss_hot, CM 0.1 V,
       with 20 kOhm the output nfet sinks 35 uA in triode, loop gain falls by
       15 dB and crossover by about 10%.
     - major
     - ac_open, ac_loop and stability keep the buffer's own DC point and open
       the loop at AC only, by double injection since finding 27. Only the
       CMRR row keeps a servo at mid-supply.
     - ac_loop and stability at ss_hot and ff_cold with cmside = -1 and 1.
   * - 7
     - A real loop cannot keep every device in strong inversion, since its
       currents span 10 to 30. It leaves IN near 0.15·Iref at the P end, a 12%
       to 15% gm step where CM passes the N threshold.
     - major
     - a and M set from the transistor gm sweep, and the N tail held at zero at
       the P end.
     - gm_sweep at tt and ss_cold, which prints the N-tail current at CM 0.1 V.
   * - 8
     - Planted faults could miss their rows. Once the core is drawn a
       schematic-only slip never reaches gm_flat, and a halved Miller capacitor
       passes both model rows because the model is fitted to the patched
       netlist.
     - major
     - The loop fault changes the schematic and the layout script alike. The
       capacitor fault doubles one Miller capacitor, which must fail
       model_ugf.
     - signoff run, faults: the loop fault in signoff/input_core.toml, the
       capacitor fault (tests/faults/miller_cap_doubled.patch) in
       signoff/kelrail.toml. Run by hand on a patched copy, the capacitor
       fault gave a model UGF of 3.88 MHz at ss_hot (transistors 3.84 MHz).
   * - 9
     - In the gain-of-two mode a select switch sits inside every unity-gain
       loop. A W/L = 1 lvt switch is about 22 kOhm at ss_cold mid-supply, a
       29 MHz pole with INN, and takes about 18 degrees of margin.
     - major
     - Divider of 200 kOhm or more always connected from SENSE (tied to OUT)
       to REF, and INN selected by transmission gates of 3 kOhm or less at
       ss_cold. The unity-gain path is two gates in series, with the node
       between them held at REF in gain of two, because a single off gate
       leaked into the tap at ff_hot (notes on the gain-of-two mode and on
       select gate leakage).
     - Our own rows gain2_switch and gain2_divider (g2_parts), gain2_error,
       gain2_bandwidth and gain2_pm (g2_loop) and gain2_settle (g2_step) at
       every corner; stability and ac_loop with GAIN2 low at every corner.
       The loop decks now open the loop by double injection, so the load of
       the select block on SENSE no longer enters their reading (findings 27
       and 36).
   * - 10
     - VREF follows VDD, so supply ripple moves the handover past a mid-supply
       input at ss_cold. With about 3.8 mV (sigma) between the N and P pair
       offsets, PSRR at 10 kHz is about 36 dB.
     - minor
     - A MIM low-pass on VREF's link to VDD.
     - psrr at every corner.
   * - 11
     - Gain of two with a 100 k + 100 k divider leaves INN at 50 kOhm with
       about 0.5 pF, a pole near 6 MHz. With the loop crossing near 4.2 MHz
       the margin is about 43 degrees, and no row checks it. A larger divider
       is worse.
     - major
     - A MIM capacitor equal to the simulated capacitance on the tap across
       the top half of the divider, switched in with the gain of two (note on
       the gain-of-two mode).
     - Our own row gain2_pm, 55 degrees or more with GAIN2 high at every
       corner, OUT at 0.1 V, VDD/2 and VDD - 0.1 V, 2 pF alone and with
       20 kOhm (g2_loop).

Review of the first cut and of the changed plan
-----------------------------------------------

The first transistor-level cut was then read as a netlist and run at every
corner, at the crossings and with mismatch, with longer and harder stimuli than
its own benches used (findings 12 to 20). The plan's fixes then went to one
more review, by hand calculation only (findings 21 to 25). The findings
continue the numbering above, and the last column names the runs on the
current cells that cover each one.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - Gain at 125 C. The weak-inversion output pfet left the top folding
       source and cascode about 0.27 V under it with a fast pfet at 125 C, so
       the cascodes sat in triode and the open-loop gain fell to 39.8 dB at
       ff_hot, CM VDD - 0.1 V. The output nfet did the same to the bottom
       stack at CM 0.1 V.
     - blocker
     - Output stage at about 70 uA with the pfet kept at 150/1, folding
       current halved to 20 uA, and regulated top cascodes after two sizing
       attempts fell short (note on gain at 125 C). The gain row is met at
       every corner and at the ff, 1.62 V, 125 C crossing (worst 71.5 dB).
     - ac_open at every corner and at the crossing; op row; make crossings.
   * - 13
     - At ff_hot, CM 0, the P pair was 7 mV to 8 mV into triode because the
       bottom folding nodes sat at 0.25 V to 0.27 V.
     - major
     - Bottom mirror at 30/2 and cascodes at 56/2.5 with the VCN generator
       resized, so PDN sits at 0.175 V and the P pair keeps 38 mV above
       saturation at ff, 1.62 V, 125 C.
     - gm_flat at every corner on the extracted core; op row; make crossings.
   * - 14
     - VREF crept up through its low-pass for about 1.5 ms after power-up,
       and the start-up bench, with a 10 mV band and negative times clamped
       to zero, reported 0 us.
     - major
     - A two-way bypass around the low-pass, with window comparators at about
       40 mV either side of VREF's unfiltered node, a hold of 45 us to 125 us,
       and a bias-valid gate (notes on the VREF bypass and on VREF start-up).
       The start-up bench judges OUT within 1 mV and every bias line within
       1% at five CMs.
     - startup at every corner (0.10 us to 0.21 us); make startup-long at
       ss_cold (0.13 us).
   * - 15
     - The rising edge stalled below 1 V/us between 0.93 V and 1.38 V, so
       the 20% to 80% rate was 1.2 V/us to 1.9 V/us.
     - major
     - Cause found: the switch takes the P tail before the loop's slow inner
       nodes raise the N tail. Two size changes in the loop were kept, and a
       feed-forward capacitor was tried and dropped (note on the slow rising
       edge). Our own slew row is still missed and stands on the pending
       list. Finding 30 asks for a structural attempt before it may stand as
       out of reach.
     - slew at every corner; make loop-steps (doc/loop_steps.rst) plots both
       tails through a fast step across the handover.
   * - 16
     - The operating-point report exempted devices by substring, which also
       exempted the switch mirror and the clamp devices that must saturate.
     - major
     - Exemptions by whole instance path from one table
       (benches/op_exempt.toml), the clamp devices only while the shunt is
       idle, and the output device beside a rail only at that rail's CM. The
       drawn core's devices are mapped back to their schematic names by their
       nets. Our own row op_saturation gates VDS - Vdsat >= 20 mV (31.5 mV
       worst, at ff_cold, in the last CI run).
     - op at every corner, CM 0.1 V and VDD - 0.1 V.
   * - 17
     - The swing bench drove the input to the rail and so measured only the
       output device's on-resistance.
     - major
     - Swing is the farthest output at which OUT - INP stays within 1.6 mV of
       its mid-supply value, searched in from each rail with a slow ramp
       (5.4 mV from VDD and 4.3 mV from VSS worst in the last CI run).
     - swing at every corner.
   * - 18
     - The offset servo held OUT at mid-supply with INP near a rail, which is
       not the buffer's own error, and 3 of 30 seeds at ss_cold found no
       operating point.
     - major
     - Offset is OUT - INP in unity gain for each seed, with no servo. The
       deck allows only Newton and gmin stepping, then runs 2 us from the
       operating point and refuses a seed whose output still moves (note on
       bench traps). No seed was refused. Mean plus or minus 3 sigma reaches
       -7.0 mV at mid-supply and -7.3 mV near a rail in the last CI run.
     - offset_mid and offset_rail, 30 seeds at every corner.
   * - 19
     - Phase margin at ff_hot was thin (57.4 degrees in the stability row,
       5.29 MHz with 20 kOhm at CM VDD - 0.1 V) before extraction.
     - major
     - The schematic was brought to at least 60 degrees and 5.5 MHz at every
       corner before the core was drawn. On the extracted core the stability
       row then read 51.1 degrees at ff_hot, CM 1.8 V, where the N pair works
       alone and the mirror-side replica pair put a pole near 30 MHz in the
       mirrored half of the signal. A 1.8 pF bypass across that pair, in place
       of the GP-to-GN capacitor, gives 62.3 degrees there (note on the phase
       margin at ff_hot), with the UGF at 5.66 MHz worst.
     - ac_loop and stability at every corner, on the extracted core.
   * - 20
     - gm flatness with mismatch had been seen on six seeds only.
     - minor
     - A 30-seed gm sweep at tt is a recorded make target (7.8% on average,
       13.4% at mean plus 3 sigma on the drawn core), and the README states
       the loop law as built.
     - make gm-mismatch (doc/gm_mismatch.rst).
   * - 21
     - At CM 0 and VDD a plain follower reads only one sign of offset, so a
       population with 3 sigma of 16.7 mV could read 12 mV and pass.
     - major
     - A 0.1 V source in the feedback path at those CMs, and a planted -5 mV
       input source that the bench must read as negative.
     - offset_rail at every corner; the planted-source tests in
       tests/test_benches.py (stand-in and real cells at tt).
   * - 22
     - Rule 1 puts the output pfet in triode at OUT = VDD - 0.1 V, so the op
       row would fail by construction, and a first stage of 60 dB left no
       margin.
     - major
     - The output device beside a rail is exempted at that rail's CM only, by
       whole name. The first stage gives 72.5 dB to 79.8 dB at VDD - 0.1 V
       but 54.0 dB to 63.5 dB at CM 0.1 V, where the P-pair drains load PDN;
       the gain row still holds there through the output stage (pending list).
     - op row; ac_open at every corner.
   * - 23
     - A smaller output pfet meeting rule 1 would leave A2 below 1 when
       sourcing 20 kOhm at OUT = VDD - 0.1 V.
     - major
     - The pfet stays 150/1 and rule 1 is met with current. A2 sourcing
       20 kOhm at ff_hot is 0.94, because the class-AB loop cannot turn the
       output nfet down (note on class-AB sourcing). The A2 rule itself was
       later withdrawn (finding 35), and the UGF there holds.
     - ac_loop at CM VDD - 0.1 V at every corner and at the crossing.
   * - 24
     - A one-shot VREF pre-charge would leave VREF wrong after a supply step,
       and a bypass that acts at any difference would follow supply ripple.
     - major
     - The bypass acts both ways, only outside its window and only while the
       bias is valid, and lets go after its hold.
     - our own rows vref_step (VDD 1.98 V to 1.62 V and back, 1.01 us worst)
       and vref_ripple (20 mV of 10 kHz ripple, VREF within 19.8 mV of its
       unfiltered node) at every corner; make loop-steps.
   * - 25
     - The CI estimate left out the 750 offset runs and a start-up that waits
       for the filter.
     - minor
     - Start-up runs end 20 us after the ramp, the long start-up is a make
       target, and doc/bench_runs.rst records the wall time of each whole CI
       run. The budget is now 20 minutes (finding 29).
     - CI wall time in doc/bench_runs.rst.

Review of the released buffer and of the plan for the drawn buffer
------------------------------------------------------------------

The released buffer was read and run again as a designer would read it: its
netlists, its step, loop and noise plots, the design notes, and a clean clone
built as a new user would (findings 26 to 31). The plan for drawing the other
blocks and for the power-down and trim modes then went to a review by hand
calculation only (findings 32 to 36).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - On the settle row's falling edge (1.3 V to 0.3 V in 10 ns through
       1 kOhm, 1.62 V) OUT drops to about 0.02 V, swings up near VDD and only
       then slews down, at every corner, while the settle row still passes.
       PDN rises, GN follows, the output nfet outruns the Miller capacitors,
       NDN collapses and the regulated top cascode cuts off until its 1 uA
       sink recovers.
     - blocker
     - Rework of the output path: inner loops with margin of their own, no
       cascode cut off on an edge, output current bounded by the class-AB
       control. Not made yet.
     - Pending entry falling_edge_excursion, to be replaced by our own rows
       excursion and excursion_gain2 at every corner.
   * - 27
     - The single-injection loop decks read the output's impedance peak on
       SENSE as loop gain near 50 MHz to 90 MHz. By double injection the
       real loop has a lightly damped pole pair near 15 MHz to 20 MHz at CM
       VDD - 0.1 V, so its gain where the phase passes -180 degrees is only
       about 6 dB to 10 dB under unity while the phase margin reads 67
       degrees. The output noise peaks in the same band, up to about 1.2 mV
       rms from 1 Hz to 1 GHz against about 50 uV of kT/C.
     - major
     - The loop decks open the loop by double injection, combined by
       benches/loop_gain.py (built). The gain margin and the noise belong to
       the output path rework.
     - ac_open, ac_loop, stability and g2_loop through the post, with its
       known-answer tests in tests/test_loop_gain.py and the side-by-side
       runs in the note on double injection; our own row loop_margin, on the
       pending list with its figures; the noise rows are recorded and gate
       nothing yet.
   * - 28
     - On a fresh clone with an empty HOME, ``make`` stopped at the layout
       step, because only the CI script made a Python environment.
     - major
     - The Makefile makes its own environment under build/ from the pinned
       requirements.txt and runs every Python step in it.
     - ``make`` and ``make test`` on a fresh clone with an empty HOME
       (doc/bench_runs.rst).
   * - 29
     - CI took up to 28 minutes of its 30, mostly in the gm sweep, which
       solved every CM point from scratch with gmin stepping and ran again
       for the loop fault at every corner.
     - major
     - Each CM point of the gm sweep starts from the last solution through
       nodesets (32 s to 66 s a corner on the drawn core, gm_flat within 0.02
       points of the old deck), and the offset check's transient starts from
       the operating point that op found.
     - CI wall time in doc/bench_runs.rst; the side-by-side gm figures in the
       note on the gm sweep's speed.
   * - 30
     - The slew row stood as out of reach after three attempts that changed
       sizes and added one capacitor, though its cause (the switch takes the
       P tail before the loop raises the N tail) points at structural fixes.
     - major
     - A structural attempt before the row may stand as out of reach again.
       Not made yet.
     - Our own slew row at every corner, on the pending list.
   * - 31
     - The README read as a run log and the datasheet as a sign-off table,
       and the datasheet listed the layout as a changed input because the
       GDS carried its time of writing.
     - minor
     - README as a product page with the run history in doc/bench_runs.rst
       (built), and the GDS written with a fixed timestamp (built). The
       datasheet in the customary form comes with the drawn macro.
     - tests/test_layout.py builds the GDS twice and compares the bytes.
   * - 32
     - In power-down the gain-of-two divider still joins OUT, through SENSE,
       to REF, and draws about 3 uA to 4 uA with OUT near a rail, over the
       planned leakage limit at every corner.
     - blocker
     - Open the divider at its REF end in power-down with a switch of
       100 Ohm or less taken off the lower half.
     - The power-down mode (not built): its leakage rows at every corner,
       and gain2_error run again.
   * - 33
     - An off buffer on a shared node couples a 1 V step through its Miller
       capacitor into NDN, which rises about 0.8 V above VDD, and it adds
       capacitance that takes the active buffer's phase margin at ff_hot to
       about 51 degrees.
     - major
     - Switches at the Miller capacitors' inner plates and at the SENSE-to-INN
       gate, open in power-down.
     - The power-down mode (not built): pm, stability and settle of an active
       buffer with three off buffers on its node, and an off buffer driven
       through the settle step.
   * - 34
     - One trim code found at mid-supply leaves about 2 mV (sigma) at VDD -
       0.1 V, where only the N pair works, and a fixed trim current drifts
       about 2 mV at a 3 sigma code up to 125 C.
     - blocker
     - A code for each pair, each found at its own rail's CM, with auxiliary
       pairs on a fixed share of each tail.
     - The offset trim mode (not built): trimmed offset at three CMs at every
       corner, and its drift at tt from 27 C to -40 C and 125 C.
   * - 35
     - The A2 rule (5 when sourcing 20 kOhm at VDD - 0.1 V) cannot be met by
       any output pfet: with 0.1 V of VSD at 125 C even an ideal class-AB
       stage gives 1.1 to 1.7.
     - major
     - Rule withdrawn. What it protected is gated by the ugf and pm rows at
       CM VDD - 0.1 V with 20 kOhm, with the first stage's 64 dB there.
     - ugf and pm at every corner; make crossings. The pending entry
       class_ab_sourcing_a2 leaves the list with the output path rework.
   * - 36
     - A loop-margin row read as 10 dB under unity at every frequency above
       the crossing would read about 0 dB at every corner, because the loop
       gain is continuous through its crossing.
     - major
     - The margin is read where the phase passes -180 degrees and at every
       local maximum above the crossing.
     - Our own row loop_margin; its known answers in tests/test_loop_gain.py.

Corner runs of the first cut
----------------------------

The operating-point bench and the gm sweep were run outside CI at the corners
that the findings name, on the schematic with estimated wire loads:

.. code-block:: sh

   signoff sim signoff/kelrail.toml op --corner ss_cold
   signoff sim signoff/kelrail.toml op --corner ff_hot
   signoff sim signoff/kelrail.toml gm_sweep --corner ss_cold

The op bench holds the buffer at unity gain with CM 0.1 V and VDD - 0.1 V.
Margins are VDS - Vdsat as BSIM4 reports it, and the full device tables are in
the run folder (``post.log``).

.. list-table::
   :header-rows: 1

   * - Finding
     - Corner
     - What the run shows
   * - 1
     - ss_cold, ff_hot
     - At CM = VDD - 0.1 V the switch carries the whole tail (11.9 uA at
       ss_cold, 12.5 uA at ff_hot) and the replica tail sits 7 mV to 10 mV from
       the real one (VSD 172 mV against 182 mV at ss_cold, 261 mV against 268 mV
       at ff_hot). The N tail reaches 11.7 uA and 12.8 uA.
   * - 2
     - ss_cold
     - gm_sweep gives 6.75% worst deviation (mean 138.7 uS, least 129.3 uS), so
       the handover does not sag. The P tail keeps 112 mV of margin at CM =
       VDD - 0.1 V and the N tail 780 mV.
   * - 4
     - ff_hot
     - At CM 0.1 V the P pair keeps 147 mV of VSD, 75 mV above saturation, and
       gm_sweep at ff_hot gives 5.28%. The output pfet's gate sits about
       0.25 V under VDD, the output-side top cascode is 175 mV (CM 0.1 V) and
       120 mV (CM VDD - 0.1 V) short of saturation, and the open-loop gain
       falls to 39.8 dB to 60.9 dB. This part of the finding is still open.
   * - 5
     - ss_cold
     - The class-AB loop fits. The output devices carry 19 uA at CM 0.1 V, the
       floating pfet and nfet keep 282 mV and 266 mV of margin, and the top
       and bottom cascodes 397 mV and 288 mV. The least margin over every
       device that must saturate is 21 mV, at the output pfet with OUT 0.1 V
       from VDD.
   * - 7
     - tt, ss_cold
     - The N-tail current at CM 0.1 V is 0.0004 uA at tt and below 0.0001 uA at
       ss_cold (gm_sweep's in_tail_ua_cm0p1). A residual of about 0.3 uA
       appears from CM 0.3 V on (still there on the drawn core in doc/gm_sweep_tt.png) and is the largest
       part of the 4.6% ripple at tt.

Offset by device group, first cut
---------------------------------

The offset-by-group run puts a 1 mV source in series with one finger's gate and
reads the change of the servo offset at tt, CM = VDD/2, without mismatch:

.. code-block:: sh

   python3 benches/offset_groups.py "P pair=cells/input_core.spice:xmpinp1" \
       "N pair=cells/input_core.spice:xmninp1" "P tail=cells/input_core.spice:xmptail1" \
       "top source=cells/summing.spice:xmsl1" "bottom mirror=cells/summing.spice:xmml1" \
       "top cascode=cells/summing.spice:xmcpl" "floating pfet=cells/summing.spice:xmfpr" \
       "output pfet=cells/output_stage.spice:xmop1"

.. list-table::
   :header-rows: 1

   * - Group
     - Weight of one finger (mV/mV)
     - Fingers
     - Sigma of one finger's VT
     - Share of the offset sigma
   * - P pair (30/0.5 lvt)
     - -0.120
     - 2 x 8
     - 2.81 mV
     - 1.35 mV
   * - bottom mirror (15/4)
     - +0.876
     - 2 x 5
     - 0.44 mV
     - 1.22 mV
   * - top source (30/4)
     - +0.432
     - 2 x 8
     - 0.54 mV
     - 0.93 mV
   * - top cascode, N pair, P tail, floating pfet, output pfet
     - under 0.03
     -
     -
     - small

The sigma of a finger comes from the mismatch slopes of the plan (10.9 mV·um
for pfet_01v8_lvt, 5.9 mV·um for pfet_01v8, 3.4 mV·um for nfet_01v8). The
three shares add to about 2.0 mV, and the 30-seed offset run at tt gives 6.8 mV
as mean plus 3 sigma at
mid-supply (`signoff sim signoff/kelrail.toml offset --corner tt`), which
agrees. The offset at mid-supply without mismatch is 0.20 mV.
