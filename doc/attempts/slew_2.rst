Slew row, attempt 2: smaller switch mirror
==========================================

Change: attempt 1, and the switch-current mirror at 4/4 in place of 8/8, so
that its gate SWD follows the switch current sooner.

Result: the slower edge at 1.62 V read 2.71 V/us (tt), 2.56 (ss_cold), 3.62
(ss_hot), 2.27 (ff_cold) and 4.52 V/us (ff_hot) on the extracted core
(``signoff sim signoff/kelrail.toml slew``), and 3.28, 2.97, 3.89, 3.04 and
5.19 V/us on the schematic, against the row's 4 V/us. Kept. The drawn core's
wiring on the loop's inner nodes costs 0.3 V/us to 0.7 V/us.

The cause and the other attempts are in the note on the slow rising edge.
