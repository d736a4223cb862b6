Operating margins at the top end
================================

The first whole run of our own op_saturation row on the drawn core missed at
ss_hot and ff_hot (``signoff run signoff/kelrail.toml``), for three reasons.

The window comparators of the VREF bypass used pfet_01v8 load diodes. With VREF
near 1.6 V at ff and 125 C their input pair kept only 61 mV of drain voltage
(-44 mV of margin). The loads are now lvt 4/1, which leaves the pair 570 mV or
more at every corner.

At CM VDD - 0.1 V the P-current copy carries almost nothing, so RSD, the
output of the switch-current mirror, sits near 0.32 V at ss and 125 C, and the
mirror's output cascode was 45 mV into triode. The RSD diode and its copies went
from W/L 4 to W/L 1 at the same gate area (2/2), which lifts RSD. The mirror
went to W/L 4 at the same area (8/2) for a lower saturation voltage, its
cascodes to 16/1, and the cascode bias diode to 2.4/8, which splits the room
between mirror and cascode. Both keep 31 mV or more at every corner
(``signoff sim signoff/kelrail.toml op``, run on a copy with the schematic core,
then on the drawn core in CI).

At CM 0.1 V the N pair is cut off below its threshold, so the N tail has no drain
voltage, and at 125 C its leakage of a few nanoamperes is over the report's 1 nA
threshold for an off device. The N-tail fingers are now exempt at that CM only,
by name, as the output nfet is. The row's least margin is 31.5 mV in the last CI
run. At the crossing ff, 1.62 V, -40 C the loop's dead-zone sink still misses
(pending list).
