VREF bypass released too early
==============================

VREF reaches the current switches through a low-pass of sixteen triode lvt
pfets and a 3.2 pF MIM capacitor, so on its own it takes 40 us to 420 us to
follow the supply. A bypass gate now shorts the low-pass whenever VREF leaves a
window of about 40 mV either side of its unfiltered node VRG. Two comparators
watch the window edges, which come from 16 kOhm of res_high_po on each side of
VRG in the replica branch (2.5 uA), and either of them discharges a hold
capacitor. The bypass stays on while the hold node is low and the bias-valid
detector sees the IBIAS copy, and the hold node starts discharged, so the
bypass also carries VREF up from power-up.

The first version recharged the hold node at about 100 nA, so the bypass let go
1 us to 3 us after VREF was back inside the window. VREF then fell by 9 mV at
tt and 11.6 mV at ff_cold within a few microseconds (more than 1% of its
value), because the filter pfets' own gate capacitance, about 1 pF spread along
the chain, still lagged and took its charge from the MIM capacitor. The chain
only settles in some 10 us at ss_cold with both ends held.

The hold node is now recharged by a string of five long pfets on VBP at about
1.5 nA, so the bypass stays on for 45 us to 125 us after the last window event
(the vref_step bench prints when it lets go).
With that, VREF stays within 1 mV of VRG from 2 us after the supply ramp to
300 us at all five corners (a scratch start-up deck with the buffer at
mid-supply, run with ngspice on each corner's model section). The supply-step
and ripple benches then give:

.. list-table::
   :header-rows: 1

   * - Corner
     - Recovery after a step (us)
     - VREF from VRG under ripple (mV)
   * - tt
     - 0.18
     - 18.9
   * - ss_cold
     - 1.01
     - 19.9
   * - ss_hot
     - 0.20
     - 19.9
   * - ff_cold
     - 0.15
     - 17.2
   * - ff_hot
     - 0.17
     - 17.7

These come from `signoff sim signoff/kelrail.toml vref_step` and
`signoff sim signoff/kelrail.toml vref_ripple` on the schematic. The ripple is
20 mV peak at 10 kHz, and the bypass stayed off through it at every corner.
