Top cascode out of saturation at ff_hot
=======================================

The first cut of the summing stage ran the top folding sources at L = 6 um and
0.1 uA/um (gm/ID near 10), the top cascodes at 0.8 uA/um, and the output pfet at
0.5 uA/um. At ff_hot the output pfet's gate then sat only 0.40 V under VDD. The
top source took 0.26 V of that and the cascode was left with 0.146 V against a
saturation voltage of 0.186 V, so the open-loop gain fell to 67.5 dB. These
figures come from an operating-point and loop-gain run of the buffer at ff_hot,
CM = VDD/2, with a plain two-pair input stage standing in for the input core,
before the core was ready.

The cause is the pfet_01v8_lvt threshold, which falls near 0.2 V at ff and
125 C, while weak-inversion saturation voltages grow with temperature. The
output pfet's source-gate voltage is the whole headroom of the top stack.

The fix keeps the top sources at the same 2400 um² a side but at L = 3 um and
gm/ID near 14, runs the cascodes at 0.4 uA/um, raises the output pfet to
0.7 uA/um, and widens the triode device of the VCP generator so that the top
source keeps about 0.2 V. The same run then gave the cascode 0.05 V of margin
and 72.7 dB of gain at ff_hot, with the class-AB window at ss_cold still open
(floating pfet 0.06 V above its saturation voltage). The lower gm/ID raises the
top sources' weight in the offset, which the offset table by group tracks.

The output pfet was later moved to weak inversion so that it stays saturated
0.1 V from VDD, where the gain row is taken (note on first-stage gain). That
brought this problem back at 125 C, and it is open (note on gain at 125 C).
