First-stage gain near the rails
===============================

The locked gain row is taken with OUT at the input common mode, 0.1 V from each
rail, where the output device on that side is close to the edge of saturation.
In the first cut the output pfet ran at 0.7 uA/um with a saturation voltage of
0.18 V, and ac_open at tt read 62.7 dB at CM 0.1 V and 51.4 dB at VDD - 0.1 V.
Both output devices now run in weak inversion (pfet_01v8_lvt 300/1 at first,
150/1 now, and nfet_01v8_lvt 60/0.5, at about 20 uA), which keeps them
saturated 0.1 V from the rail.

That alone gave 68 dB and 64 dB. The first stage was then the limit, at
about 46 dB from INN to GP. The top folding sources ran at L = 3 um with only
0.16 V across them and showed gm/gds near 18, which made them the lowest
resistance at GP. Their VCP generator now leaves them about 0.24 V, the
sources moved to L = 6 um, and both cascodes moved to L = 1 um. ac_open at tt
then read 72.4 dB, 85.2 dB and 70.9 dB at CM 0.1 V, VDD/2 and VDD - 0.1 V, and
75.9 dB, 88.9 dB and 70.8 dB with the cells as they stand
(`signoff sim signoff/kelrail.toml ac_open --corner tt`).

The lvt top sources still had gm/gds near 300 at L = 6 um. pfet_01v8 at
L = 4 um reaches about 1500 at the same gm/ID, and its 1.16 V threshold at ss
and -40 C still leaves the VBP line 0.3 V above VSS, which the nfet sink under
the VBP diode needs. With eight 30/4 fingers a side (960 um²) the gain at tt
became 78.0 dB, 91.3 dB and 73.8 dB. The higher gain stalled the operating point
of the offset and CMRR benches, whose servo gain was lowered from 1000 to 100.
