Slew row, attempt 1: smaller loop gates
=======================================

Change: the P-current copy's diode RSD and its copies at 4/1 and the N-tail
mirror at 5/1, at the same current densities with a sixteenth of the gate
area, so that RSD and NZ slew faster when the switch takes the P tail.

Result: the slower edge at 1.62 V read 2.70 V/us (tt), 2.62 (ss_cold), 4.16
(ss_hot), 2.43 (ff_cold) and 4.61 V/us (ff_hot) on the schematic, against
1.86, 1.72, 4.30, 1.19 and 5.14 V/us before and the row's 4 V/us. It was run
on a copy of the cells in a transient deck of our own with the slew bench's
stimulus at each corner's process and temperature. Kept.

The cause and the other attempts are in the note on the slow rising edge.
