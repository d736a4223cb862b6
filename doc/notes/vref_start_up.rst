VREF start-up
=============

The start-up bench ramps VDD and IBIAS in 10 us and waits, until 20 us after
the ramp, for OUT to stay within 1 mV of INP and every bias line within 1% of
its value at the operating point. With today's bias block no run gets there
(``signoff sim signoff/kelrail.toml startup --corner tt,ss_cold``). VREF ends
47% short of its settled value at tt and 88% short at ss_cold, and at ss_cold
with CM 0.4 V OUT is still 3.7 mV from INP.

VREF reaches the switch through the triode low-pass described in the note on
the VREF low-pass, whose time constant runs from 40 us to 420 us over the
corners, so VREF creeps up for about 1.5 ms after power-up. The planned fix is
a bypass that pre-charges VREF at power-up and lets go inside a window around
its final value. ``make startup-long`` runs one start-up at ss_cold to 5 ms and
records the result in doc/startup_long.rst.
