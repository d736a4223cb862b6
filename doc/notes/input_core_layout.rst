Input core layout
=================

The input core is drawn by ``layout/input_core.py`` (``make layout`` writes
``build/layout/input_core.gds``) and signed off by
``signoff run signoff/input_core.toml``: Magic and KLayout DRC, netgen LVS,
Magic extraction, and the gm sweep at every corner on the extracted core. The
picture in ``doc/input_core_layout.png`` comes from ``make layout-plot``.

Floorplan
---------

Every device is drawn as single-gate fingers in rows, and the rows are grouped
by well. The cell holds two columns of well groups and is 167.1 um wide and
156.2 um tall (26,100 um², from ``make layout`` and the lvs figure of
``signoff run signoff/input_core.toml``), after the loop's mirrors were
shrunk for the rising edge (note on the slow rising edge).

==================  ===================================================================
Group               Rows, bottom first
==================  ===================================================================
N (left, p-tap      N pair in two rows (ABAB over BABA); N tail with its diode beside
ring)               the P-current copy; switch-mirror cascodes beside the mirror; the
                    loop's B, C and D with the VNL sinks; the clamp and the small 1/8
                    devices
P pair (left, top,  two rows of 16 fingers of 15/0.5 (ABAB over BABA), well tied to
n-well)             VDD through its own ring
Tails (right,       the switch and its replica in one row (replica at the centre), the
n-well)             LQ copies beside them; then the 44 pfet_01v8 20/4 units of the P
                    tail, its replica, the unit line, the mirror bias, the VNL line and
                    the loop feeds in a 4 by 11 array
==================  ===================================================================

Each matched set is placed point-symmetric about its own centre, so every device
of the set has the same centroid. A set with an odd count puts one finger at the
centre, or faces a dummy where the grid has no centre (the N-tail diode). Every
row ends in a dummy at each side, with gate, drain and source on the rail, which
signoff drops before the LVS compare. The P pair's 30/0.5 fingers and the loop's
64/4 B device are drawn as two and four fingers of the same length, so every
point of diffusion is within 15 um of a tap.

Each row has a tap strip under it that joins the ring of its group. Sources and
drains drop on metal1 to met2 tracks in the channel below the row, and gates rise
to met2 tracks in the channel above. Every net has one met3 trunk right of each
column it appears in, a met2 bus over the columns joins the trunks of a net,
and the port trunks end in the labelled metal1 pads on top. VBP passes
through the block unused, so its pad stands alone.

The device table at the top of the script holds the size, count and fingers of
every schematic device, and the placement follows it. A size change is one line
there and the same change in ``cells/input_core.spice``.

Results
-------

``signoff run signoff/input_core.toml`` ends SIGNOFF PASS in the last whole CI
run: no DRC error in Magic or KLayout, an LVS match (127 devices and 11 ports),
3.0 pF of extracted wiring, and gm_flat met at every corner on the extraction,
with the gm sweep loading the core with the real summing stage.

=========  ===========
Corner     gm_flat (%)
=========  ===========
tt         5.64
ss_cold    7.03
ss_hot     7.48
ff_cold    7.30
ff_hot     6.97
=========  ===========

The same run plants two faults in a copy of the project, and both are caught.

==========================================  ==========================================================
Fault                                       Result
==========================================  ==========================================================
``tests/faults/loop_feed_halved.patch``     one of the two xmplb fingers removed in schematic and
                                            script alike: gm_flat 37.3% to 55.5% at every corner
``tests/faults/pair_well_on_source.patch``  P-pair well tied to PCS in the script: LVS finds the
                                            well net unmatched and VDD short of two bodies
==========================================  ==========================================================

The whole run took 12 to 14 minutes in CI on 8 cores, 317 s to 375 s for the
gm sweep at five corners and 399 s to 427 s for the two faults, because gmin stepping at every CM
point then made a gm sweep about six minutes long on the drawn core (note on bench
traps). The sweep now starts each point from the last solution and takes about
a minute a corner (note on the gm sweep's speed).

On the first cut of the other blocks, extraction moved the buffer's UGF by
under 1% (5.25 MHz extracted against 5.29 MHz on the schematic without wire
loads, at ff_hot with CM VDD - 0.1 V, from ``signoff sim signoff/kelrail.toml
ac_loop --corner ff_hot -j 2``, with and without ``--schematic``). It cost more
elsewhere: 7 degrees of the stability row at ff_hot before the replica bypass
(note on the phase margin at ff_hot) and 0.3 V/us to 0.7 V/us of rising slew
(note on the slow rising edge).

Minimum met3 area
-----------------

The first GDS failed met3.6 in both decks. A net with a single track got a met3
trunk only 0.4 um long, 0.16 um² against 0.24 um². Every trunk now runs at
least 0.8 um.

The gm sweep on a drawn core
----------------------------

Under the analog configuration only input_core is a listed cell. signoff reads
each ``.include`` of the deck relative to the deck's folder and writes the
included schematics into the run deck, nested includes too, while the listed
core is replaced by its extraction. The gm sweep therefore runs bias as a
schematic around the extracted core. Two trial decks gave the same gm at tt,
one that also includes the summing and output stages and one that includes
``cells/kelrail.spice`` alone. The deck must keep its includes as plain
relative ``.include`` lines of files in ``cells/``, instantiate the core by its
subcircuit name with the ports in the order of ``cells/input_core.spice``, and
hold no copy of the core's subcircuit itself.

Device names after extraction
-----------------------------

The extracted core names its devices X0, X1 and so on, one a finger, and its
inner nets in lower case. A bench that picks core devices by their schematic
instance names finds none of them once the buffer simulates the drawn core.
The operating-point report is such a bench: ``signoff sim signoff/kelrail.toml
op --corner tt -j 2`` stops with "no device has ptail in its instance name".
The report now maps every drawn device back to the schematic instances with
the same model, gate length, gate net and pair of drain and source nets, and
treats a drawn dummy (gate, drain and source on one rail) as off.
