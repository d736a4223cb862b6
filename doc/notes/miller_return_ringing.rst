Both Miller capacitors on PDN
=============================

With the top cascodes regulated, the loop gain at ff and 125 C showed a
resonance near 60 MHz only 7 dB below unity, and the stability bench read
56 degrees there. Moving both Miller capacitors (2 x 1.0 pF) from OUT to PDN
looked like the cure on the small-signal runs. The resonance fell to 10 dB
below unity, and ugf, pm and the stability row met 5.69 MHz, 63.9 degrees and
60.9 degrees at every corner.

The step bench then showed the catch. On the rising edge at ss and 125 C, OUT
rang between 0.25 V and 1.5 V at about 40 MHz for 0.6 us before it settled,
with 217 mV of overshoot, and settle read 1.11 us against 0.68 us before. PDN
swung from -0.09 V to 0.87 V in the same cycles, so the bottom cascode was cut
off for part of each cycle. The other corners settled cleanly.

With both capacitors on PDN, GP is held by the Miller loop only through GN and
the floating class-AB pair, which is a few kilohms at 10 uA. A fast input edge
moves GP before GN can follow, the output pfet drives OUT faster than the
20 uA branch can carry through the capacitors, PDN is pushed out of its range,
and the compensation is lost until the swing dies away. A pfet current source
of 10 uA more into each bottom folding node did not stop it (211 mV of
overshoot), so the current at PDN is not the limit. GP must keep its own path.

The capacitors now return mostly to NDN (1.7 pF) with 0.3 pF to PDN. The steps
settle in 0.36 us to 0.85 us with 1 mV to 3 mV of overshoot at every corner.
The figures come from the step deck as signoff writes it, run on each variant
of the cells, with the output waveform written out (overshoot is the largest
excursion of OUT above its final value after the rising edge).
