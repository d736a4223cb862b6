Distortion of the model at tt
=============================

Written by ``make thd`` (model/thd.py). The Verilog-A model, with the parameters fitted at tt by ``signoff sim signoff/kelrail.toml model --corner tt -j 1`` (in build/signoff/kelrail.sim.model/spec/model/tt), buffers a 100 kHz sine from 0.1 V to VDD - 0.1 V at VDD = 1.8 V in unity gain into 2 pF, through 1 kOhm from the source. The FFT takes the last 4 of 6 periods, resampled evenly, and the THD sums the 2nd to 9th harmonics. The transient runs twice, the second time with a quarter of the maximum step, and the source's own THD through the same FFT shows the floor of the resampling.

==================================  ==========
Figure                              Value
==================================  ==========
THD at OUT, maximum step 2 ns       -78.0 dB
THD at OUT, maximum step 0.5 ns     -78.0 dB
Fundamental at OUT                  0.8000 V
THD of the source, same FFT         -226.4 dB
==================================  ==========

The model holds the transistors' gm, its share between the output gates, the slew current and the offset against common mode as tables at nine common modes, interpolated linearly, so its distortion comes from those tables and from the loop gain at 100 kHz. It leaves out the output devices' own nonlinearity and the input pairs' handover within a table step.
