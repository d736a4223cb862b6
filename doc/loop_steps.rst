Square-root loop and VREF bypass through steps
==============================================

Written by ``make loop-steps`` (scripts/record_runs.py) from the runs below, whatever their outcome. The last line of each run's output names the blocks it simulated as schematics; the others were simulated from their extracted layout.

``signoff sim benches/outside_ci.toml loop_steps --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/records/loop_steps``

Exit status 0.

Output of the sim::

    loop_steps tt: nlow=0.30446, nhigh=12.892, plow=12.649, phigh=0.00020823, nedge=9.1836, npeak=13.289, pedge=80.873, ppeak=13.717, totaldip=3.8371, vrefsettled=1.0113, under=-1.322e-09, over=0.00088716, downend=-5.4279e-10, upend=0.00071753, nbefore=0.35932, nmin=0.049639, nmax=1.0438, n_overshoot_pct=3.0802, p_overshoot_pct=8.4411, vref_excursion_mv=0.88716
    loop_steps ss_cold: nlow=0.078971, nhigh=11.793, plow=12.067, phigh=4.5976e-05, nedge=8.5942, npeak=11.807, pedge=73.661, ppeak=13.009, totaldip=9.2645, vrefsettled=0.81947, under=0.00097482, over=0.00097482, downend=0.00097742, upend=-1.1609e-08, nbefore=0.84872, nmin=0.8415, nmax=1.3778, n_overshoot_pct=0.11702, p_overshoot_pct=7.8058, vref_excursion_mv=0.97482
    loop_steps ss_hot: nlow=1.0825, nhigh=12.84, plow=12.656, phigh=0.014543, nedge=11.538, npeak=14.155, pedge=74.196, ppeak=13.663, totaldip=5.8189, vrefsettled=1.0813, under=-0.00065271, over=-1.3095e-07, downend=-0.00064907, upend=-1.3165e-07, nbefore=1.265, nmin=1.2652, nmax=2.4163, n_overshoot_pct=10.242, p_overshoot_pct=7.959, vref_excursion_mv=-0.00013095
    loop_steps ff_cold: nlow=7.3935e-05, nhigh=12.309, plow=12.751, phigh=5.1508e-05, nedge=7.841, npeak=12.309, pedge=87.495, ppeak=13.669, totaldip=0.51222, vrefsettled=0.98501, under=-1.9157e-08, over=0.00064816, downend=-1.166e-08, upend=0.00018036, nbefore=2.9489e-05, nmin=-0.030632, nmax=0.028729, n_overshoot_pct=0, p_overshoot_pct=7.2019, vref_excursion_mv=0.64816
    loop_steps ff_hot: nlow=0.50426, nhigh=13.174, plow=13.109, phigh=0.38588, nedge=9.7976, npeak=13.633, pedge=88.632, ppeak=14.638, totaldip=1.5501, vrefsettled=1.245, under=-0.0004674, over=0.00042997, downend=-1.4209e-07, upend=0.00010889, nbefore=0.5473, nmin=0.030009, nmax=0.91022, n_overshoot_pct=3.4835, p_overshoot_pct=11.658, vref_excursion_mv=0.42997
    Not a sign-off. Schematic of bias, summing, output_stage; runs in build/records/loop_steps/spec

Lines of the benches::

    ff_cold: loop_steps: N tail 7.39351E-05 uA below and 12.3091 uA above the handover, 7.84104 uA at the edge, then at most 12.3091 uA
    ff_cold: loop_steps: P tail 12.7508 uA below and 5.15076E-05 uA above the handover, 87.4953 uA at the falling edge, then at most 13.6691 uA
    ff_cold: loop_steps: summed tails at least 0.512222 uA from 0.3 us after the rising edge
    ff_cold: loop_steps: VREF from its unfiltered node between -1.91566E-05 mV and 0.648156 mV through the supply steps
    ff_cold: loop_steps: VREF ends -1.16603E-08 V and 0.000180355 V from it
    ff_cold: loop_steps: N tail at mid-supply 2.94893E-05 uA, from -0.0306318 uA to 0.028729 uA through the supply steps
    ff_hot: loop_steps: N tail 0.504257 uA below and 13.1745 uA above the handover, 9.79761 uA at the edge, then at most 13.6334 uA
    ff_hot: loop_steps: P tail 13.1094 uA below and 0.38588 uA above the handover, 88.632 uA at the falling edge, then at most 14.6377 uA
    ff_hot: loop_steps: summed tails at least 1.55008 uA from 0.3 us after the rising edge
    ff_hot: loop_steps: VREF from its unfiltered node between -0.4674 mV and 0.429974 mV through the supply steps
    ff_hot: loop_steps: VREF ends -1.42092E-07 V and 0.000108888 V from it
    ff_hot: loop_steps: N tail at mid-supply 0.547295 uA, from 0.0300087 uA to 0.910222 uA through the supply steps
    ss_cold: loop_steps: N tail 0.0789713 uA below and 11.7932 uA above the handover, 8.59416 uA at the edge, then at most 11.807 uA
    ss_cold: loop_steps: P tail 12.0668 uA below and 4.59757E-05 uA above the handover, 73.6614 uA at the falling edge, then at most 13.0087 uA
    ss_cold: loop_steps: summed tails at least 9.26448 uA from 0.3 us after the rising edge
    ss_cold: loop_steps: VREF from its unfiltered node between 0.974822 mV and 0.974822 mV through the supply steps
    ss_cold: loop_steps: VREF ends 0.000977424 V and -1.16088E-08 V from it
    ss_cold: loop_steps: N tail at mid-supply 0.848716 uA, from 0.841497 uA to 1.37783 uA through the supply steps
    ss_hot: loop_steps: N tail 1.08254 uA below and 12.8401 uA above the handover, 11.5379 uA at the edge, then at most 14.1551 uA
    ss_hot: loop_steps: P tail 12.6557 uA below and 0.014543 uA above the handover, 74.1961 uA at the falling edge, then at most 13.663 uA
    ss_hot: loop_steps: summed tails at least 5.81894 uA from 0.3 us after the rising edge
    ss_hot: loop_steps: VREF from its unfiltered node between -0.652708 mV and -0.00013095 mV through the supply steps
    ss_hot: loop_steps: VREF ends -0.000649073 V and -1.31655E-07 V from it
    ss_hot: loop_steps: N tail at mid-supply 1.26497 uA, from 1.26516 uA to 2.4163 uA through the supply steps
    tt: loop_steps: N tail 0.304463 uA below and 12.8918 uA above the handover, 9.18361 uA at the edge, then at most 13.2889 uA
    tt: loop_steps: P tail 12.649 uA below and 0.000208234 uA above the handover, 80.8729 uA at the falling edge, then at most 13.7167 uA
    tt: loop_steps: summed tails at least 3.83709 uA from 0.3 us after the rising edge
    tt: loop_steps: VREF from its unfiltered node between -1.32197E-06 mV and 0.887165 mV through the supply steps
    tt: loop_steps: VREF ends -5.42792E-10 V and 0.000717531 V from it
    tt: loop_steps: N tail at mid-supply 0.359317 uA, from 0.0496394 uA to 1.04381 uA through the supply steps
