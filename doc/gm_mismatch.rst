gm flatness over 30 seeds at tt
===============================

Written by ``make gm-mismatch`` (scripts/record_runs.py) from the runs below, whatever their outcome. Each figure comes from the schematic netlists of the four blocks.

``signoff sim benches/outside_ci.toml gm_sweep --corner tt --samples 30 -j 2 --out build/records/gm_mismatch``

Exit status 0.

Output of the sim::

    gm_sweep tt: gm_dev_pct=4.3931, gm_mean_us=134.82, gm_min_us=128.9, gm_max_us=137.91, in_tail_ua_cm0p1=0.00037624
    gm_sweep tt mismatch: gm_dev_pct=4.0403..11.12(sigma 1.74), gm_mean_us=123.61..143.62(sigma 5.23), gm_min_us=109.87..133.35(sigma 5.61), gm_max_us=129.69..150.3(sigma 5.8), in_tail_ua_cm0p1=6.6314e-05..0.0004086(sigma 8.3e-05)
    row gm_flat, met on the schematic: 4.39307 % (at most 15) at tt
    row gm_flat_mismatch, met on the schematic: 11.93815 % (at most 15) at tt, 3sigma of 30 samples; 2 values from 1.508 to 11.938
    Not a sign-off. Schematic of bias, input_core, summing, output_stage; runs in build/records/gm_mismatch/spec

gm_dev_pct over 30 runs, of which 0 printed no value.

=========  ========  =========  ==============  ==============  ========  ========
Values     Mean      Sigma      Mean - 3 sigma  Mean + 3 sigma  Least     Greatest
=========  ========  =========  ==============  ==============  ========  ========
30         6.723     1.738      1.508           11.94           4.04      11.12   
=========  ========  =========  ==============  ==============  ========  ========
