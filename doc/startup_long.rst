Long start-up at ss_cold
========================

Written by ``make startup-long`` (scripts/record_runs.py) from the runs below, whatever their outcome. The last line of each run's output names the blocks it simulated as schematics; the others were simulated from their extracted layout.

``signoff sim signoff/kelrail.toml startup --corner ss_cold --at cmside=-1 --at cmgap=0.4 --at runend=5m --at maxstep=200n -j 1 --out build/records/startup_long``

Exit status 0.

Output of the sim::

    startup ss_cold cmgap=0.4 cmside=-1.0 maxstep=200n runend=5m: entering=1.0135e-05, startup_us=0.13472
    row startup, met on the schematic: 0.13472 us (at most 5) at ss_cold cmgap=0.4 cmside=-1.0 maxstep=200n runend=5m
    Not a sign-off. Schematic of bias, summing, output_stage; runs in build/records/startup_long/spec

Lines of the benches::

    ss_cold_cmgap_0.4_cmside_-1.0_maxstep_200n_runend_5m: startup: vbp settles at 0.351769 V
    ss_cold_cmgap_0.4_cmside_-1.0_maxstep_200n_runend_5m: startup: vcp settles at 0.641164 V
    ss_cold_cmgap_0.4_cmside_-1.0_maxstep_200n_runend_5m: startup: vcn settles at 0.834464 V
    ss_cold_cmgap_0.4_cmside_-1.0_maxstep_200n_runend_5m: startup: vbn settles at 0.680124 V
    ss_cold_cmgap_0.4_cmside_-1.0_maxstep_200n_runend_5m: startup: vref settles at 0.819473 V
    ss_cold_cmgap_0.4_cmside_-1.0_maxstep_200n_runend_5m: startup: vabp settles at 0.213333 V
    ss_cold_cmgap_0.4_cmside_-1.0_maxstep_200n_runend_5m: startup: vabn settles at 1.34894 V
    ss_cold_cmgap_0.4_cmside_-1.0_maxstep_200n_runend_5m: startup_us = 0.13472
