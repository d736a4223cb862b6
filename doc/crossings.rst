Crossings of the specification's ranges
=======================================

Written by ``make crossings`` (scripts/record_runs.py) from the runs below, whatever their outcome. The last line of each run's output names the blocks it simulated as schematics; the others were simulated from their extracted layout.

Corners of benches/outside_ci.toml:

======================  =======  ======  ===========  ========
Corner                  Process  VDD     Temperature  Passives
======================  =======  ======  ===========  ========
ss_1v98_cold            ss       1.98 V   -40 C       high res, high cap
ss_1v98_hot             ss       1.98 V   125 C       high res, high cap
ff_1v62_cold            ff       1.62 V   -40 C       low res, low cap
ff_1v62_hot             ff       1.62 V   125 C       low res, low cap
ff_hot_high_passives    ff       1.98 V   125 C       high res, high cap
ss_cold_low_passives    ss       1.62 V   -40 C       low res, low cap
======================  =======  ======  ===========  ========

``signoff sim benches/outside_ci.toml op --corner ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_hot_high_passives,ss_cold_low_passives --samples 0 -j 6 --out build/records/crossings_op``

Exit status 1.

Output of the sim::

    op ss_1v98_cold: sat_margin_low_mv=65.73, ptail_low_ua=12.676, prep_low_ua=6.2306, psw_low_ua=5.5317e-18, ntail_low_ua=1.6143e-06, sat_margin_high_mv=35.13, ptail_high_ua=12.462, prep_high_ua=6.2341, psw_high_ua=12.462, ntail_high_ua=13.164, sat_margin_mv=35.13
    op ss_1v98_hot: sat_margin_low_mv=72.56, ptail_low_ua=13.048, prep_low_ua=6.4214, psw_low_ua=1.6711e-13, ntail_low_ua=0.01072, sat_margin_high_mv=39.89, ptail_high_ua=12.844, prep_high_ua=6.4249, psw_high_ua=12.836, ntail_high_ua=13.309, sat_margin_mv=39.89
    op ff_1v62_cold: sat_margin_low_mv=-9.921, ptail_low_ua=12.198, prep_low_ua=6.0106, psw_low_ua=1.8136e-14, ntail_low_ua=6.9948e-08, sat_margin_high_mv=30.88, ptail_high_ua=12.022, prep_high_ua=6.0143, psw_high_ua=12.022, ntail_high_ua=10.003, sat_margin_mv=-9.921
    op ff_1v62_hot: sat_margin_low_mv=32.91, ptail_low_ua=12.751, prep_low_ua=6.2882, psw_low_ua=2.2722e-11, ntail_low_ua=0.020797, sat_margin_high_mv=32.91, ptail_high_ua=12.579, prep_high_ua=6.2906, psw_high_ua=12.185, ntail_high_ua=12.226, sat_margin_mv=32.91
    op ff_hot_high_passives: sat_margin_low_mv=20.94, ptail_low_ua=13.124, prep_low_ua=6.4641, psw_low_ua=3.3517e-15, ntail_low_ua=0.02798, sat_margin_high_mv=20.94, ptail_high_ua=12.93, prep_high_ua=6.4661, psw_high_ua=12.583, ntail_high_ua=13.182, sat_margin_mv=20.94
    op ss_cold_low_passives: sat_margin_low_mv=53.59, ptail_low_ua=12.101, prep_low_ua=5.9578, psw_low_ua=1.1422e-11, ntail_low_ua=1.4427e-06, sat_margin_high_mv=34.45, ptail_high_ua=11.917, prep_high_ua=5.9626, psw_high_ua=11.917, ntail_high_ua=11.793, sat_margin_mv=34.45
    row op_saturation, missed on the schematic: -9.921 mV (at least 20) at ff_1v62_cold; 6 values from -9.921 to 39.89, 1 outside
    Not a sign-off. Schematic of bias, summing, output_stage; runs in build/records/crossings_op/spec

Lines of the benches::

    ff_1v62_cold: least margin at CM 0.1 V: -9.921 mV, xdut.xcore.xmnzd
    ff_1v62_cold: least margin at CM VDD - 0.1 V: 30.88 mV, xdut.xcore.xmnswo1 (or 1 alike)
    ff_1v62_hot: least margin at CM 0.1 V: 32.91 mV, xdut.xbias.xmpvrep1
    ff_1v62_hot: least margin at CM VDD - 0.1 V: 32.91 mV, xdut.xbias.xmpvrep1
    ff_hot_high_passives: least margin at CM 0.1 V: 20.94 mV, xdut.xbias.xmpvrep1
    ff_hot_high_passives: least margin at CM VDD - 0.1 V: 20.94 mV, xdut.xbias.xmpvrep1
    ss_1v98_cold: least margin at CM 0.1 V: 65.73 mV, xdut.xsum.xmcpr
    ss_1v98_cold: least margin at CM VDD - 0.1 V: 35.13 mV, xdut.xcore.xmnswo1 (or 1 alike)
    ss_1v98_hot: least margin at CM 0.1 V: 72.56 mV, xdut.xsum.xmcpr
    ss_1v98_hot: least margin at CM VDD - 0.1 V: 39.89 mV, xdut.xcore.xmnswo1 (or 1 alike)
    ss_cold_low_passives: least margin at CM 0.1 V: 53.59 mV, xdut.xsum.xmcpr
    ss_cold_low_passives: least margin at CM VDD - 0.1 V: 34.45 mV, xdut.xcore.xmnswo1 (or 1 alike)

``signoff sim benches/outside_ci.toml ac_open --corner ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_hot_high_passives,ss_cold_low_passives --samples 0 -j 6 --out build/records/crossings_ac_open``

Exit status 0.

Output of the sim::

    ac_open ss_1v98_cold cmgap=0.1 cmside=-1: gain_db=88.616
    ac_open ss_1v98_cold cmgap=0.1 cmside=0: gain_db=104.67
    ac_open ss_1v98_cold cmgap=0.1 cmside=1: gain_db=92.24
    ac_open ss_1v98_hot cmgap=0.1 cmside=-1: gain_db=75.778
    ac_open ss_1v98_hot cmgap=0.1 cmside=0: gain_db=102.15
    ac_open ss_1v98_hot cmgap=0.1 cmside=1: gain_db=84.174
    ac_open ff_1v62_cold cmgap=0.1 cmside=-1: gain_db=87.5
    ac_open ff_1v62_cold cmgap=0.1 cmside=0: gain_db=101.85
    ac_open ff_1v62_cold cmgap=0.1 cmside=1: gain_db=88.883
    ac_open ff_1v62_hot cmgap=0.1 cmside=-1: gain_db=71.469
    ac_open ff_1v62_hot cmgap=0.1 cmside=0: gain_db=96.311
    ac_open ff_1v62_hot cmgap=0.1 cmside=1: gain_db=78.437
    ac_open ff_hot_high_passives cmgap=0.1 cmside=-1: gain_db=71.501
    ac_open ff_hot_high_passives cmgap=0.1 cmside=0: gain_db=98.232
    ac_open ff_hot_high_passives cmgap=0.1 cmside=1: gain_db=78.919
    ac_open ss_cold_low_passives cmgap=0.1 cmside=-1: gain_db=89.768
    ac_open ss_cold_low_passives cmgap=0.1 cmside=0: gain_db=103.38
    ac_open ss_cold_low_passives cmgap=0.1 cmside=1: gain_db=92.133
    row gain, met on the schematic: 71.4693 dB (at least 70) at ff_1v62_hot cmgap=0.1 cmside=-1; 18 values from 71.469 to 104.67
    Not a sign-off. Schematic of bias, summing, output_stage; runs in build/records/crossings_ac_open/spec

Lines of the benches::

    (none)

``signoff sim benches/outside_ci.toml ac_loop --corner ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_hot_high_passives,ss_cold_low_passives --samples 0 -j 6 --out build/records/crossings_ac_loop``

Exit status 0.

Output of the sim::

    ac_loop ss_1v98_cold cmgap=0.1 cmside=-1: crossing=8.7129e+06, phasecross=-93.289, ugf_mhz=8.7129, pm_deg=86.711
    ac_loop ss_1v98_cold cmgap=0.1 cmside=0: crossing=1.0204e+07, phasecross=-95.452, ugf_mhz=10.204, pm_deg=84.548
    ac_loop ss_1v98_cold cmgap=0.1 cmside=1: crossing=9.5271e+06, phasecross=-105.13, ugf_mhz=9.5271, pm_deg=74.874
    ac_loop ss_1v98_hot cmgap=0.1 cmside=-1: crossing=6.4216e+06, phasecross=-91.997, ugf_mhz=6.4216, pm_deg=88.003
    ac_loop ss_1v98_hot cmgap=0.1 cmside=0: crossing=8.5575e+06, phasecross=-90.144, ugf_mhz=8.5575, pm_deg=89.856
    ac_loop ss_1v98_hot cmgap=0.1 cmside=1: crossing=5.5947e+06, phasecross=-104.24, ugf_mhz=5.5947, pm_deg=75.76
    ac_loop ff_1v62_cold cmgap=0.1 cmside=-1: crossing=1.0434e+07, phasecross=-92.646, ugf_mhz=10.434, pm_deg=87.354
    ac_loop ff_1v62_cold cmgap=0.1 cmside=0: crossing=1.098e+07, phasecross=-95.006, ugf_mhz=10.98, pm_deg=84.994
    ac_loop ff_1v62_cold cmgap=0.1 cmside=1: crossing=9.2983e+06, phasecross=-107.08, ugf_mhz=9.2983, pm_deg=72.916
    ac_loop ff_1v62_hot cmgap=0.1 cmside=-1: crossing=8.2766e+06, phasecross=-85.852, ugf_mhz=8.2766, pm_deg=94.148
    ac_loop ff_1v62_hot cmgap=0.1 cmside=0: crossing=9.8776e+06, phasecross=-83.306, ugf_mhz=9.8776, pm_deg=96.694
    ac_loop ff_1v62_hot cmgap=0.1 cmside=1: crossing=6.7275e+06, phasecross=-112.46, ugf_mhz=6.7275, pm_deg=67.544
    ac_loop ff_hot_high_passives cmgap=0.1 cmside=-1: crossing=6.4389e+06, phasecross=-85.271, ugf_mhz=6.4389, pm_deg=94.729
    ac_loop ff_hot_high_passives cmgap=0.1 cmside=0: crossing=7.7002e+06, phasecross=-82.003, ugf_mhz=7.7002, pm_deg=97.998
    ac_loop ff_hot_high_passives cmgap=0.1 cmside=1: crossing=5.6494e+06, phasecross=-106.97, ugf_mhz=5.6494, pm_deg=73.031
    ac_loop ss_cold_low_passives cmgap=0.1 cmside=-1: crossing=1.0848e+07, phasecross=-95.713, ugf_mhz=10.848, pm_deg=84.287
    ac_loop ss_cold_low_passives cmgap=0.1 cmside=0: crossing=1.1301e+07, phasecross=-101.9, ugf_mhz=11.301, pm_deg=78.097
    ac_loop ss_cold_low_passives cmgap=0.1 cmside=1: crossing=1.1173e+07, phasecross=-111.39, ugf_mhz=11.173, pm_deg=68.613
    row ugf, met on the schematic: 5.59472 MHz (at least 5) at ss_1v98_hot cmgap=0.1 cmside=1; 18 values from 5.5947 to 11.301
    row pm, met on the schematic: 67.5439 deg (at least 55) at ff_1v62_hot cmgap=0.1 cmside=1; 18 values from 67.544 to 97.998
    Not a sign-off. Schematic of bias, summing, output_stage; runs in build/records/crossings_ac_loop/spec

Lines of the benches::

    (none)

``signoff sim benches/outside_ci.toml gm_sweep --corner ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_hot_high_passives,ss_cold_low_passives --samples 0 -j 6 --out build/records/crossings_gm_sweep``

Exit status 0.

Output of the sim::

    gm_sweep ss_1v98_cold: gm_dev_pct=8.2549, gm_mean_us=156.23, gm_min_us=143.33, gm_max_us=163.3, in_tail_ua_cm0p1=1.2522e-05
    gm_sweep ss_1v98_hot: gm_dev_pct=10.751, gm_mean_us=130, gm_min_us=116.02, gm_max_us=137.51, in_tail_ua_cm0p1=0.011184
    gm_sweep ff_1v62_cold: gm_dev_pct=13.259, gm_mean_us=130, gm_min_us=112.77, gm_max_us=137.4, in_tail_ua_cm0p1=1.0036e-05
    gm_sweep ff_1v62_hot: gm_dev_pct=6.5748, gm_mean_us=110.97, gm_min_us=103.67, gm_max_us=113, in_tail_ua_cm0p1=0.021397
    gm_sweep ff_hot_high_passives: gm_dev_pct=6.9352, gm_mean_us=121.08, gm_min_us=112.69, gm_max_us=124.06, in_tail_ua_cm0p1=0.028491
    gm_sweep ss_cold_low_passives: gm_dev_pct=7.028, gm_mean_us=139.01, gm_min_us=129.24, gm_max_us=145.12, in_tail_ua_cm0p1=9.495e-06
    row gm_flat, met on the schematic: 13.2592 % (at most 15) at ff_1v62_cold; 6 values from 6.5748 to 13.259
    Not a sign-off. Schematic of bias, summing, output_stage; runs in build/records/crossings_gm_sweep/spec

Lines of the benches::

    (none)
