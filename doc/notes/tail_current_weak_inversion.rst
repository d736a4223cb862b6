Pair currents set by weak inversion
===================================

The plan put 10 uA in each pair where the tails cross and 27.6 uA to 30.7 uA at
the ends, with a = 0.1 to 0.25. With a P pair of 120 um² a device at L of 1 um
or less, the lvt pairs run at gm/ID near 22, deep in weak inversion, and 10 uA
gave a total gm of 175 uS to 200 uS against the 120 uS to 140 uS that the Miller
capacitors are sized for. In weak inversion gm is proportional to the current,
so the pairs want IP + IN nearly constant, which is the square-root law with a
large a. Fitting the law to the pair gm from the sweeps gave M = 2.2 and a near
2 for an ideal loop, and a near 1 for the real loop, whose curvature is
stronger. The input core now runs Iref near 5.7 uA with M·Iref = 12.5 uA, and
the N tail is clamped at 12.5 uA. A law with a = 0.1 to 0.25 overshot the ends
by 16% to 20% in the same fit.

The lower tail current lowers the slew rate to about M·Iref over the Miller
capacitance, near 6 V/us. The step bench still settles in about 0.6 us at tt.

The figures for the plan's currents come from the gm sweep bench run at tt on
that earlier version of the input core.
