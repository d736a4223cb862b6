Crossings of the specification's ranges
=======================================

Written by ``make crossings`` (scripts/record_runs.py) from the runs below, whatever their outcome. Each figure comes from the schematic netlists of the four blocks.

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

``signoff sim benches/outside_ci.toml op --corner ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_hot_high_passives,ss_cold_low_passives --samples 0 -j 2 --out build/records/crossings_op``

Exit status 1.

Output of the sim::

    op ss_1v98_cold: sat_margin_low_mv=90.26, ptail_low_ua=12.676, prep_low_ua=6.2322, psw_low_ua=6.0009e-18, ntail_low_ua=1.8066e-06, sat_margin_high_mv=58.85, ptail_high_ua=12.461, prep_high_ua=6.2351, psw_high_ua=12.461, ntail_high_ua=12.961, sat_margin_mv=58.85
    op ss_1v98_hot: sat_margin_low_mv=-61.79, ptail_low_ua=13.048, prep_low_ua=6.4225, psw_low_ua=1.8612e-13, ntail_low_ua=0.010776, sat_margin_high_mv=-72.54, ptail_high_ua=12.841, prep_high_ua=6.4249, psw_high_ua=12.833, ntail_high_ua=13.056, sat_margin_mv=-72.54
    op ff_1v62_cold: sat_margin_low_mv=-15.52, ptail_low_ua=12.198, prep_low_ua=6.0121, psw_low_ua=2.0839e-14, ntail_low_ua=1.7926e-07, sat_margin_high_mv=41.53, ptail_high_ua=12.02, prep_high_ua=6.0152, psw_high_ua=12.02, ntail_high_ua=9.9414, sat_margin_mv=-15.52
    op ff_1v62_hot: sat_margin_low_mv=-180.5, ptail_low_ua=12.75, prep_low_ua=6.2892, psw_low_ua=3.0284e-11, ntail_low_ua=0.019208, sat_margin_high_mv=-148.9, ptail_high_ua=12.576, prep_high_ua=6.2912, psw_high_ua=12.157, ntail_high_ua=11.947, sat_margin_mv=-180.5
    op ff_hot_high_passives: sat_margin_low_mv=-175.4, ptail_low_ua=13.123, prep_low_ua=6.4648, psw_low_ua=4.1639e-15, ntail_low_ua=0.02777, sat_margin_high_mv=-137.8, ptail_high_ua=12.928, prep_high_ua=6.4664, psw_high_ua=12.56, ntail_high_ua=12.843, sat_margin_mv=-175.4
    op ss_cold_low_passives: sat_margin_low_mv=89.61, ptail_low_ua=12.101, prep_low_ua=5.9599, psw_low_ua=1.2371e-11, ntail_low_ua=1.6351e-06, sat_margin_high_mv=57.4, ptail_high_ua=11.915, prep_high_ua=5.9638, psw_high_ua=11.915, ntail_high_ua=11.737, sat_margin_mv=57.4
    row op_saturation, missed on the schematic: -180.5 mV (at least 20) at ff_1v62_hot; 6 values from -180.5 to 58.85, 4 outside
    Not a sign-off. Schematic of bias, input_core, summing, output_stage; runs in build/records/crossings_op/spec

Lines of the benches::

    ff_1v62_cold: least margin at CM 0.1 V: -15.52 mV, xdut.xcore.xmnzd
    ff_1v62_cold: least margin at CM VDD - 0.1 V: 41.53 mV, xdut.xcore.xmnswo1
    ff_1v62_hot: least margin at CM 0.1 V: -180.5 mV, xdut.xsum.xmcpr
    ff_1v62_hot: least margin at CM VDD - 0.1 V: -148.9 mV, xdut.xsum.xmcpl
    ff_hot_high_passives: least margin at CM 0.1 V: -175.4 mV, xdut.xsum.xmcpr
    ff_hot_high_passives: least margin at CM VDD - 0.1 V: -137.8 mV, xdut.xsum.xmcpl
    ss_1v98_cold: least margin at CM 0.1 V: 90.26 mV, xdut.xsum.xmsl1
    ss_1v98_cold: least margin at CM VDD - 0.1 V: 58.85 mV, xdut.xcore.xmnswo1
    ss_1v98_hot: least margin at CM 0.1 V: -61.79 mV, xdut.xcore.xmntail1
    ss_1v98_hot: least margin at CM VDD - 0.1 V: -72.54 mV, xdut.xcore.xmnswco1
    ss_cold_low_passives: least margin at CM 0.1 V: 89.61 mV, xdut.xsum.xmsl1
    ss_cold_low_passives: least margin at CM VDD - 0.1 V: 57.4 mV, xdut.xcore.xmnswo1

``signoff sim benches/outside_ci.toml ac_open --corner ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_hot_high_passives,ss_cold_low_passives --samples 0 -j 2 --out build/records/crossings_ac_open``

Exit status 1.

Output of the sim::

    ac_open ss_1v98_cold cmgap=0.1 cmside=-1: gain_db=83.693
    ac_open ss_1v98_cold cmgap=0.1 cmside=0: gain_db=94.894
    ac_open ss_1v98_cold cmgap=0.1 cmside=1: gain_db=78.526
    ac_open ss_1v98_hot cmgap=0.1 cmside=-1: gain_db=62.721
    ac_open ss_1v98_hot cmgap=0.1 cmside=0: gain_db=81.706
    ac_open ss_1v98_hot cmgap=0.1 cmside=1: gain_db=60.758
    ac_open ff_1v62_cold cmgap=0.1 cmside=-1: gain_db=82.656
    ac_open ff_1v62_cold cmgap=0.1 cmside=0: gain_db=93.046
    ac_open ff_1v62_cold cmgap=0.1 cmside=1: gain_db=77.766
    ac_open ff_1v62_hot cmgap=0.1 cmside=-1: gain_db=40.694
    ac_open ff_1v62_hot cmgap=0.1 cmside=0: gain_db=58.065
    ac_open ff_1v62_hot cmgap=0.1 cmside=1: gain_db=38.628
    ac_open ff_hot_high_passives cmgap=0.1 cmside=-1: gain_db=42.372
    ac_open ff_hot_high_passives cmgap=0.1 cmside=0: gain_db=60.9
    ac_open ff_hot_high_passives cmgap=0.1 cmside=1: gain_db=39.777
    ac_open ss_cold_low_passives cmgap=0.1 cmside=-1: gain_db=83.738
    ac_open ss_cold_low_passives cmgap=0.1 cmside=0: gain_db=93.076
    ac_open ss_cold_low_passives cmgap=0.1 cmside=1: gain_db=79.137
    row gain, missed on the schematic: 38.6284 dB (at least 70) at ff_1v62_hot cmgap=0.1 cmside=1; 18 values from 38.628 to 94.894, 8 outside
    Not a sign-off. Schematic of bias, input_core, summing, output_stage; runs in build/records/crossings_ac_open/spec

Lines of the benches::

    (none)

``signoff sim benches/outside_ci.toml ac_loop --corner ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_hot_high_passives,ss_cold_low_passives --samples 0 -j 2 --out build/records/crossings_ac_loop``

Exit status 1.

Output of the sim::

    ac_loop ss_1v98_cold cmgap=0.1 cmside=-1: crossing=8.87e+06, phasecross=-98.96, ugf_mhz=8.87, pm_deg=81.04
    ac_loop ss_1v98_cold cmgap=0.1 cmside=0: crossing=1.0047e+07, phasecross=-104, ugf_mhz=10.047, pm_deg=76
    ac_loop ss_1v98_cold cmgap=0.1 cmside=1: crossing=8.7445e+06, phasecross=-106.54, ugf_mhz=8.7445, pm_deg=73.465
    ac_loop ss_1v98_hot cmgap=0.1 cmside=-1: crossing=6.7739e+06, phasecross=-99.515, ugf_mhz=6.7739, pm_deg=80.485
    ac_loop ss_1v98_hot cmgap=0.1 cmside=0: crossing=8.3643e+06, phasecross=-107.06, ugf_mhz=8.3643, pm_deg=72.939
    ac_loop ss_1v98_hot cmgap=0.1 cmside=1: crossing=5.4795e+06, phasecross=-106.06, ugf_mhz=5.4795, pm_deg=73.938
    ac_loop ff_1v62_cold cmgap=0.1 cmside=-1: crossing=1.0337e+07, phasecross=-101.12, ugf_mhz=10.337, pm_deg=78.883
    ac_loop ff_1v62_cold cmgap=0.1 cmside=0: crossing=1.0675e+07, phasecross=-105.34, ugf_mhz=10.675, pm_deg=74.656
    ac_loop ff_1v62_cold cmgap=0.1 cmside=1: crossing=8.5798e+06, phasecross=-107.91, ugf_mhz=8.5798, pm_deg=72.095
    ac_loop ff_1v62_hot cmgap=0.1 cmside=-1: crossing=7.5885e+06, phasecross=-99.69, ugf_mhz=7.5885, pm_deg=80.31
    ac_loop ff_1v62_hot cmgap=0.1 cmside=0: crossing=7.9178e+06, phasecross=-112.19, ugf_mhz=7.9178, pm_deg=67.808
    ac_loop ff_1v62_hot cmgap=0.1 cmside=1: crossing=5.0521e+06, phasecross=-109.81, ugf_mhz=5.0521, pm_deg=70.188
    ac_loop ff_hot_high_passives cmgap=0.1 cmside=-1: crossing=6.5549e+06, phasecross=-96.188, ugf_mhz=6.5549, pm_deg=83.812
    ac_loop ff_hot_high_passives cmgap=0.1 cmside=0: crossing=7.1394e+06, phasecross=-107.35, ugf_mhz=7.1394, pm_deg=72.653
    ac_loop ff_hot_high_passives cmgap=0.1 cmside=1: crossing=4.494e+06, phasecross=-106.5, ugf_mhz=4.494, pm_deg=73.498
    ac_loop ss_cold_low_passives cmgap=0.1 cmside=-1: crossing=1.0555e+07, phasecross=-102.22, ugf_mhz=10.555, pm_deg=77.784
    ac_loop ss_cold_low_passives cmgap=0.1 cmside=0: crossing=1.0697e+07, phasecross=-109.08, ugf_mhz=10.697, pm_deg=70.92
    ac_loop ss_cold_low_passives cmgap=0.1 cmside=1: crossing=9.9968e+06, phasecross=-110.23, ugf_mhz=9.9968, pm_deg=69.772
    row ugf, missed on the schematic: 4.49402 MHz (at least 5) at ff_hot_high_passives cmgap=0.1 cmside=1; 18 values from 4.494 to 10.697, 1 outside
    row pm, met on the schematic: 67.8081 deg (at least 55) at ff_1v62_hot cmgap=0.1 cmside=0; 18 values from 67.808 to 83.812
    Not a sign-off. Schematic of bias, input_core, summing, output_stage; runs in build/records/crossings_ac_loop/spec

Lines of the benches::

    (none)

``signoff sim benches/outside_ci.toml gm_sweep --corner ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_hot_high_passives,ss_cold_low_passives --samples 0 -j 2 --out build/records/crossings_gm_sweep``

Exit status 1.

Output of the sim::

    gm_sweep ss_1v98_cold: gm_dev_pct=6.8608, gm_mean_us=155.09, gm_min_us=144.45, gm_max_us=162.09, in_tail_ua_cm0p1=1.6008e-05
    gm_sweep ss_1v98_hot: gm_dev_pct=11.205, gm_mean_us=129.3, gm_min_us=114.81, gm_max_us=136.87, in_tail_ua_cm0p1=0.011246
    gm_sweep ff_1v62_cold: gm_dev_pct=13.396, gm_mean_us=129.81, gm_min_us=112.42, gm_max_us=137.34, in_tail_ua_cm0p1=1.1949e-05
    gm_sweep ff_1v62_hot: gm_dev_pct=24.436, gm_mean_us=109.96, gm_min_us=83.091, gm_max_us=113.34, in_tail_ua_cm0p1=0.020021
    gm_sweep ff_hot_high_passives: gm_dev_pct=15.799, gm_mean_us=120.16, gm_min_us=101.17, gm_max_us=122.87, in_tail_ua_cm0p1=0.028311
    gm_sweep ss_cold_low_passives: gm_dev_pct=6.6146, gm_mean_us=138.63, gm_min_us=129.46, gm_max_us=144.56, in_tail_ua_cm0p1=1.2979e-05
    row gm_flat, missed on the schematic: 24.4356 % (at most 15) at ff_1v62_hot; 6 values from 6.6146 to 24.436, 2 outside
    Not a sign-off. Schematic of bias, input_core, summing, output_stage; runs in build/records/crossings_gm_sweep/spec

Lines of the benches::

    (none)
