gm flatness over 30 seeds at tt
===============================

Written by ``make gm-mismatch`` (scripts/record_runs.py) from the runs below, whatever their outcome. The last line of each run's output names the blocks it simulated as schematics; the others were simulated from their extracted layout.

``signoff sim benches/outside_ci.toml gm_sweep --corner tt --samples 30 -j 4 --out build/records/gm_mismatch``

Exit status 0.

Output of the sim::

    gm_sweep tt: gm_dev_pct=5.6369, gm_mean_us=135.65, gm_min_us=128, gm_max_us=138.88, in_tail_ua_cm0p1=0.00036198
    gm_sweep tt mismatch: gm_dev_pct=4.4137..13.499(sigma 1.89), gm_mean_us=122.51..146.51(sigma 5.78), gm_min_us=105.97..131.29(sigma 6.01), gm_max_us=130.67..157.11(sigma 6.81), in_tail_ua_cm0p1=2.959e-05..0.00039026(sigma 0.000102)
    row gm_flat, met on the schematic: 5.63692 % (at most 15) at tt
    row gm_flat_mismatch, met on the schematic: 13.44307 % (at most 15) at tt, 3sigma of 30 samples; 2 values from 2.0908 to 13.443
    Not a sign-off. Schematic of bias, summing, output_stage; runs in build/records/gm_mismatch/spec

gm_dev_pct over 30 runs, of which 0 printed no value.

=========  ========  =========  ==============  ==============  ========  ========
Values     Mean      Sigma      Mean - 3 sigma  Mean + 3 sigma  Least     Greatest
=========  ========  =========  ==============  ==============  ========  ========
30         7.767     1.892      2.091           13.44           4.414     13.5    
=========  ========  =========  ==============  ==============  ========  ========
