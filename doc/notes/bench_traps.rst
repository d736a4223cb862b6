Testbench traps
===============

Five bench problems cost runs before the decks gave trustworthy figures.

The offset servo first drove INN with an unlimited gain. Near the top rail 15 of
60 seeds found no operating point and one run hung. The servo output is now
limited by a tanh to 1 V about the input, and all 150 offset runs converge.

In ngspice a ternary with a negative branch, such as ``{a>0?-g:0}``, evaluates
to +g. The decks write ``0-g`` instead.

``alterparam`` with an expression of vdd aborts once the sign-off tool has
defined vdd a second time, so the stability and op decks take the supply from
``.csparam supply={vdd}`` and pass plain numbers.

``show`` cuts device names to 21 characters, so ``xmprepsteer1`` to
``xmprepsteer5`` collide in the op report. The op deck also writes the whole
names, and the report accepts a cut column only where every candidate belongs
to the same groups.

With the pfet_01v8 top sources the buffer's gain rose near 90 dB, and the
servo gain of 1000 then stalled the operating point: some offset samples
ended with OUT 34 mV from mid-supply and the CMRR sweep did not finish in
10 minutes. The servo gain is now 100, which still holds OUT within vos/100 of
mid-supply, and all offset samples and the CMRR sweep run (`signoff sim
signoff/kelrail.toml offset --corner tt`, and the same for cmrr).
