Output noise peaks above the unity-gain frequency
=================================================

The noise bench integrates the unity-gain buffer's output noise from 1 Hz to
1 GHz at CM VDD/2 with 2 pF. `signoff sim signoff/kelrail.toml noise -j 2`
on the extracted core gave 687 uV rms at tt, 397 uV at ss_cold, 798 uV at
ss_hot, 599 uV at ff_cold and 1221 uV at ff_hot. That is far more than the
45 uV to 52 uV of kT/C on the 2 pF sample, and it makes noise the second
largest term of the error budget after offset.

Most of it lies above 10 MHz. A first version of the deck wrote the output
spectrum of each corner with wrdata, and integrating it up to 10 MHz with
numpy gave only 144 uV to 190 uV. The spectrum is about 50 nV/rtHz flat from
100 kHz to 30 MHz, then peaks between 50 MHz and 90 MHz, at 102 nV/rtHz near
70 MHz at tt and 230 nV/rtHz near 50 MHz at ff_hot, and falls below
10 nV/rtHz by 200 MHz. The loop gain has its resonance at the same
frequencies (note on the regulated top cascode).

A run of the same deck at tt with ngspice's per-device noise summary names
the sources. At 1 MHz the ten fingers of the bottom folding mirror (xsum.xmml
and xsum.xmmr) give about 13 nV/rtHz each of the 49 nV/rtHz. At 70 MHz the
output-side bottom cascode xsum.xmcnr gives 51 nV/rtHz, and the class-AB bias
stacks in the bias block (xbias.xmnabp1, xmnabp2, xmpabn and xmabnf) 25 nV/rtHz
to 33 nV/rtHz each, of the 101 nV/rtHz at OUT. Above the loop's crossover
nothing suppresses what the class-AB control puts on GP and GN.

No row limits the noise. One fix was tried: 0.8 pF MIM capacitors from VABP to
VDD and from VABN and VCN to VSS brought the tt figure from 687 uV to 530 uV
(722 uV to 577 uV with GAIN2 high), in the deck that the noise bench writes at
tt, rerun by hand. It was not kept, because the start-up of those bias lines
and the class-AB loop would then have to be run again at every corner for a
figure that no row asks for. A sampling switch whose
bandwidth with 2 pF is below the peak would see much less than the figures
above, so the budget's noise term, which counts everything up to 1 GHz, is
on the high side.
