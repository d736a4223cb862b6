Supply rejection near the top of the input range
=================================================

The psrr bench holds INP at VDD/2, where PSRR at 10 kHz is 60 dB or more at
every corner. Moved towards VDD it falls at 125 C, and the stretch row's 55 dB
is missed at ff from CM VDD - 0.15 V up (46.4 dB at VDD - 0.1 V and 39.7 dB at
VDD - 0.05 V at ff_hot) and at ss at VDD - 0.05 V (53.0 dB at ss_hot). The
tables are in Bench runs, section Conditions of the results.

Cause at ff and 125 C
---------------------

In unity gain the gain-of-two gate from MID to INN (xmtgp) and the gate from
X to REF (xmtsp) are off, with their pfet gates at VDD through the gate feeds.
With INN and X 0.1 V under VDD these pfet_01v8_lvt devices sit only 0.1 V past
cut-off, and at ff and 125 C they leak 0.36 uA and 0.21 uA. Their gates follow
VDD, so the ripple on VDD moves the leakage with the devices' subthreshold gm
(6.2 uS and 3.0 uS). The leakage is drawn from SENSE through the two
unity-gain gates in series. The loop holds INN on INP, so OUT moves by the
drop across those gates.

A copy of the psrr deck that prints the select block's operating point and the
AC drop from SENSE to INN (run with ``--schematic`` at ff_hot, ss_hot and
ff_cold, CM 0.05 V, 0.1 V and 0.4 V under VDD) shows it. At ff_hot the drop
across the gates is 46.4 dB under the ripple at CM VDD - 0.1 V and 39.6 dB
under it at VDD - 0.05 V, the same as OUT within 0.06 dB. At CM VDD - 0.4 V
the drop is 99 dB under the ripple and the leakage is 0.2 nA.

Cause at ss and 125 C
---------------------

Not found. At ss_hot and CM VDD - 0.05 V the two gates leak 19 nA and 13 nA,
and the drop across the unity-gain gates is 66.8 dB under the ripple, 14 dB
below what OUT shows, so another path carries most of it there. Two other
candidates were read from the same runs and ruled out at both corners: the N
pair keeps 0.34 V or more of VDS against a Vdsat near 0.11 V, and the P pair's
residual current falls as CM rises while PSRR gets worse.

Fix
---

Not made. The select block must keep the off gates' leakage out of the
unity-gain path, as it already does for the gain of two (the note on select
gate leakage). The row stays open as psrr_cm_top on the pending list.
