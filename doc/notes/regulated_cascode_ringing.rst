Regulated top cascode rings against the Miller capacitor
========================================================

Each top cascode is regulated by a single pfet_01v8_lvt whose gate is the
folding node (NDP or NDN), whose source is VDD and whose drain drives the
cascode gate against a 1 uA sink. The regulator's loop runs from the folding
node through the regulator to the cascode gate and back through the cascode's
source. Its second pole is the folding node itself, at gm of the cascode over
the capacitance there, and a Miller capacitor on NDN puts most of that
capacitance on it.

A regulator at 3 uA (60/1) with a 100/1 cascode and 1.1 pF on NDN brought the
regulator's unity-gain frequency up to that pole. The small-signal runs still
passed (stability 56 degrees at ff and 125 C), but after the falling edge of
the step at ss and 125 C the buffer went into a limit cycle between 0.5 V and
1.45 V that lasted to the end of the run, so the step bench read 5 us. NDN was
pushed above VDD on each cycle, which shuts the regulator off, and the 3 uA
sink then slews the cascode gate too slowly to catch it.

The regulators now run at 1 uA (20/1 pfet, 2.4/2 sink) with a 160/1 cascode.
Their loop is then slow enough that the folding-node pole is well above its
crossover, and every step settles. A second effect stays: the output stage
and the top cascode form an inner loop through the 1.7 pF on NDN, and the main
loop gain shows its resonance near 60 MHz. At ff and 125 C it peaks 5.8 dB
below unity at CM 0.5 V and 6.5 dB below unity at VDD/2, and 9.4 dB to 14 dB
below unity at the other corners. A 0.4 pF MIM
capacitor from GP to GN lowered it by about 2 dB, and a larger one cost phase
margin. That capacitor has since made way for a bypass across the mirror-side
replica pair, which keeps the resonance 4.3 dB to 8.3 dB below unity on the
extracted core (note on the phase margin at ff_hot). The first cut, with its 40 uA folding current, peaked 17.5 dB below
unity. A 30 uA folding current peaked 10 dB below unity but lost 0.6 dB of
gain at CM 0.1 V, and its stability runs at tt hit the solver trap described
in the note on the loop-probe sweep, so it was not kept. This margin must be
checked again once the core is extracted.

The peaks come from an open-loop AC run of the buffer with the stability
deck's loop opening, swept from 0.1 Hz to 10 GHz at 50 points a decade.
