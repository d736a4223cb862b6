Second-stage gain when sourcing near VDD
========================================

The output headroom rules ask for A2 >= 5 with OUT at VDD - 0.1 V sourcing
into 20 kOhm, at ff, 125 C and 1.98 V. The cells miss it. In that condition
the output pfet carries 118 uA at a VSD of 0.1 V with 0.49 V of VSG, far into
triode, and A2 from GP to OUT is 0.94 (-0.5 dB). Of those 118 uA, only 44 uA
go into the load. The output nfet still carries 74 uA, which is its quiescent
current.

The class-AB control cannot pull the nfet down here. The pfet needs 0.49 V of
VSG, so the floating pfet is nearly off (3.2 uA) and the floating nfet takes
the whole output branch, 13.7 uA at this CM because the N pair draws 6.3 uA
from NDN. Its quiescent share is 10 uA, so its VGS rises only a few tens of
millivolts and the output nfet's VGS falls by the same amount. A
translinear class-AB loop whose floating devices share a fixed branch current
can only lower the far device by the ratio of that current to the floating
device's quiescent current. In weak inversion that ratio is 1.4 here.

The UGF row, which the A2 rule protects, still holds: ac_loop reads 6.8 MHz at
ff_hot and 5.6 MHz at ss_hot with CM VDD - 0.1 V and 20 kOhm, because the
regulated top cascodes keep the first stage's gain near 77 dB there. Shifting
the quiescent split of the floating pair towards the pfet helps A2 but not the
loop. With the floating devices at 14/0.5 and 1.2/0.5 instead of 10/0.5 and
2/0.5, A2 rose to 2 (6.2 dB) at ss_hot, but the loop gain at VDD/2 crossed
unity again near 80 MHz. With 12/0.5 and 1.6/0.5 a resonance stayed 3.6 dB
below unity at 75 MHz. Neither was kept. Meeting the rule needs a minimum selector that does not
draw on the branch current, or a branch current several times the floating
devices' quiescent current.

The figures come from an operating-point and AC run of the buffer at ff_hot,
CM VDD - 0.1 V, with 2 pF and 20 kOhm to mid-supply and the loop opened at AC
as in the ac_loop deck (A2 is v(OUT)/v(GP) at 0.1 Hz).
