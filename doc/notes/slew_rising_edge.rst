Slow rising edge
================

The slew bench steps the unity-gain buffer at 1.62 V from 0.1 V to 1.52 V and
back through 1 kOhm into 2 pF. The falling edge slews at 8.76 V/us at tt and
7.67 V/us at ss_cold, but the rising edge manages only 1.85 V/us and 1.72 V/us
from 20% to 80% (``signoff sim signoff/kelrail.toml slew --corner tt`` and the
same at ss_cold), against our own row of 4 V/us. The review of the first cut
(Design review of the plan, section Review of the first cut) saw the same
stall, below 1 V/us between 0.93 V and 1.38 V, and suspects the tail handover
while the inputs are apart: the switch takes the P tail before the slow
square-root loop has raised the N tail. We have not confirmed that cause.

The cells are not changed here. The fix named in that review is to keep both
tails fed while slewing, by a faster loop or a floor on the summed tail
current, and the slew row stays unmet until then.
