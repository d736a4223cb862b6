Loop-probe sweep from 0.1 Hz
============================

The ac_open, ac_loop and stability decks open the loop at AC with 1e12 H from
OUT to INN and 1 F from INN to the AC source, and the stability deck sweeps
from 0.1 Hz to 10 GHz. Across that sweep the two elements change their
admittance by eleven decades, while the sparse solver keeps the pivot order it
chose at the first frequency. For some cells the solution then turns to noise
above about 1 kHz. The loop gain jumps by several decibels from point to
point, crosses 0 dB many times, and the deck reports phase margins such as
-1446 degrees with a UGF of 1.4 GHz.

It is a solver effect, not a property of the circuit. A variant of the summing
stage with 30 uA of folding current read -1446 degrees at tt, CM 0.8 V, while
the same deck swept from 10 Hz gave one crossing at 9.5 MHz with 74.8 degrees,
and an AC run from 1 kHz at two points a decade gave smooth node voltages. A
change of 0.3% in the input resistor moved the bad points to other CMs. The
cells as committed give clean sweeps at every corner in the stability, ac_loop
and ac_open decks, but the trap can come back with any change of the cells, so
a negative or huge phase margin from these decks should be checked with a
sweep that starts at 10 Hz before it is believed.

It came back on the drawn core: the whole run at ss_hot read -636 degrees at CM
0.8 V to 1.0 V without load (``signoff run signoff/kelrail.toml``), and the
same deck run again from its run folder read -2437 degrees. The three decks
now break the loop with a 0 V source in series between OUT and INN, which
carries the AC excitation (INN = OUT + vinj). INN is a MOS gate, so
-v(out)/v(inn) is still the loop gain, and no element spans eleven decades.
That deck read 86.2 to 88.8 degrees at those points and 68.6 degrees worst at
ss_hot, the same as the old probe swept from 10 Hz, and ac_open and ac_loop
gave the same figures as before to 0.1 dB and 0.1 degree at tt and ff_hot
(``signoff sim signoff/kelrail.toml ac_open --corner tt,ff_hot`` and the same
for ac_loop).
