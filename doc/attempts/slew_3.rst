Slew row, attempt 3: feed-forward capacitor on the loop
=======================================================

Change: attempt 2, and a MOS capacitor (nfet 4/4, 6/4 or 8/4) from SWD to
NZ, so that the switch's rise kicks the N-tail mirror's gate at once.

Result: 3.27 V/us to 3.26 V/us (tt), 2.96 to 2.95 (ss_cold), 3.93 to 3.96
(ss_hot), 3.00 to 2.97 (ff_cold) and 5.19 to 5.18 V/us (ff_hot) on the
schematic, for the three sizes, which is no gain over attempt 2's schematic
figures. The kick is taken by the N-tail diode, which conducts as soon as NZ
rises, before the loop supplies its current. Run with the slew bench on a copy
of the project whose configuration had the input core's layout key taken out.
Not kept.

The cause and the other attempts are in the note on the slow rising edge.
