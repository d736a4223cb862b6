VREF start-up
=============

The start-up bench ramps VDD and IBIAS in 10 us and waits, until 20 us after
the ramp, for OUT to stay within 1 mV of INP and every bias line within 1% of
its value at the operating point. With the first cut's bias block no run got
there (``signoff sim signoff/kelrail.toml startup --corner tt,ss_cold`` before
the bypass). VREF ended 47% short of its settled value at tt and 88% short at
ss_cold, and at ss_cold with CM 0.4 V OUT was still 3.7 mV from INP. The long
run at ss_cold (``make startup-long``) took 2356 us.

VREF reaches the switch through the triode low-pass described in the note on
the VREF low-pass, whose time constant runs from 40 us to 420 us over the
corners, so VREF crept up for about 1.5 ms after power-up.

The fix is the window bypass described in the note on the VREF bypass, whose
hold node starts discharged, so the bypass carries VREF up with its unfiltered
node from the moment the bias current is valid. Start-up then takes 0.10 us to
0.21 us after the ramp at every corner and common mode
(``signoff sim signoff/kelrail.toml startup``), and the long run at ss_cold
gives 0.13 us with VREF settled at 0.8195 V (doc/startup_long.rst).
