# kelrail

kelrail is a rail-to-rail-input buffer amplifier IP for SKY130 sensor chips. Its input common mode may sit anywhere from VSS to VDD, and it drives a 2 pF sampling capacitor with a unity-gain frequency of 5 MHz or more, from 1.62 V to 1.98 V and from -40 C to 125 C. A static pin GAIN2 switches it from a unity-gain buffer to a gain of two around a reference pin REF.

It is a two-stage CMOS amplifier. Complementary lvt input pairs feed a folded-cascode summing stage, which drives a class-AB common-source output stage with cascoded Miller compensation in cap_mim_m3_1. A square-root translinear loop sets the tail currents of the two pairs, so the total input transconductance stays flat while the pairs hand over. The input core is drawn in common centroid, and every buffer row is judged with its extraction. A Verilog-A model, fitted from the blocks at each corner, stands in for the transistors in chip-level simulation. The datasheet, with the error budget and the main plots, is [doc/datasheet.md](doc/datasheet.md).

```
                 IBIAS (5 uA)
                      │
                 ┌────▼────┐  VBP VCP VCN VBN VREF VABP VABN
                 │  bias   ├────────────┬──────────────────────┐
                 └─────────┘            │                      │
                                        ▼                      ▼
  INP ──►  ┌───────────────┐ NDP NDN ┌───────────────┐  GP  ┌───────────────┐
           │  input_core   ├────────►│    summing    ├─────►│ output_stage  ├──► OUT
      ┌───►│ N pair, P pair│ PDP PDN │ folded cascode│  GN  │ class-AB pair │
      │INN │ sqrt loop     ├────────►│ class-AB ctrl ├─────►│ Miller caps   │
      │    └───────────────┘         └───────▲───────┘      └───────┬───────┘
      │                                      └──── NDN, PDN ◄───────┘
      │    ┌──────────────────────────────┐
      └────┤ gain_select                  │◄── SENSE (tied to OUT)
           │ SENSE ─ R ─ MID ─ R ─ REF    │◄── REF
           │ INN to SENSE or to MID       │◄── GAIN2
           └──────────────────────────────┘
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP | input | Non-inverting input, VSS to VDD |
| SENSE | input | Feedback sense, tied to OUT at the load |
| OUT | output | Drives 2 pF, and 20 kOhm or more to mid-supply |
| GAIN2 | input | Static logic level: low for unity gain, high for OUT = REF + 2 (INP - REF) |
| REF | input | Reference of the gain of two, which carries the divider current (5 uA at most); tie it to mid-supply when unused |
| IBIAS | input | Exactly 5 uA, sunk into the IP (the datasheet's operating conditions say what fails with less) |
| VDD, VSS | supply | 1.62 V to 1.98 V, and ground |

SENSE is a pin of its own so that the feedback can be taken at the sampling capacitor, and so that the testbenches can open the loop between OUT and SENSE.

## Results

The table gives each row's worst figure over the five corners (tt; ss_cold and ss_hot at 1.62 V; ff_cold and ff_hot at 1.98 V; -40 C and 125 C) from `signoff run signoff/kelrail.toml` in the CI run on a clean clone of commit 217b32e (doc/bench_runs.rst), as `scripts/results_table.py --from-run` printed it from that run's values. Every row simulated the input core from its extracted layout with the other four blocks as schematics, and the two model rows ran the Verilog-A model, fitted from those same netlists at each corner, beside the transistors. signoff's own log calls these figures "met on the schematic", because four of the five blocks are schematics. The rows from op_saturation down are our own. cmrr and psrr are the specification's stretch rows, and noise, noise_gain2 and settle_error are recorded for the error budget and gate nothing.

| Row | Figure | Limit | Worst | Unit | Where | Netlist | Run |
|---|---|---|---|---|---|---|---|
| gm_flat | gm_sweep.gm_dev_pct | <= 15 | 7.48 | % | ss_hot | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| gain | ac_open.gain_db | >= 70 | 71.07 | dB | ff_hot cmgap=0.1 cmside=-1 | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| ugf | ac_loop.ugf_mhz | >= 5 | 5.632 | MHz | ss_hot cmgap=0.1 cmside=1 | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| pm | ac_loop.pm_deg | >= 55 | 66.93 | deg | ff_hot cmgap=0.1 cmside=1 | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| settle | step.settle_us | <= 1.5 | 0.704 | us | ss_cold vdd=1.62 | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| offset_mid | offset.vos_mv | -9 to 9 | -7.042 | mV | ff_cold cmside=0, 3sigma of 30 samples | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| offset_rail | offset.vos_mv | -12 to 12 | -7.328 | mV | ss_cold cmgap=0 cmside=-1, 3sigma of 30 samples | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| swing_high | swing.gap_high_mv | <= 150 | 5.68 | mV | ss_hot vdd=1.62 | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| swing_low | swing.gap_low_mv | <= 150 | 4.503 | mV | ff_hot vdd=1.62 | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| iq | iq.iq_ua | <= 300 | 178.7 | uA | tt | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| cmrr | cmrr.cmrr_db | >= 70 | 93.12 | dB | tt | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| psrr | psrr.psrr_db | >= 55 | 60.35 | dB | ss_hot | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| track_tt | track.err_mv | <= 3 | 0.6347 | mV | tt | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| track | track.err_mv | <= 5 | 1.093 | mV | ff_hot | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| stability | stability.pm_min_deg | >= 55 | 59.73 | deg | ff_hot | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| startup | startup.startup_us | <= 5 | 0.2055 | us | ss_hot cmgap=0.1 cmside=1 | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| model_agree | model.ugf_err_pct | <= 15 | 5.358 | % | ff_hot | Verilog-A model fitted from input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| model_ugf | model.ugf_mhz | >= 5 | 7.605 | MHz | ss_hot | Verilog-A model fitted from input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| op_saturation | op.sat_margin_mv | >= 20 | 31.5 | mV | ff_cold | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| slew | slew.slew_min_vus | >= 4 | 2.349 | V/us | ff_cold vdd=1.62 | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| vref_step | vref_step.recover_us | <= 5 | 1.013 | us | ss_cold | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| vref_ripple | vref_ripple.window_mv | <= 40 | 19.8 | mV | ss_hot | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| noise_resistor | noise.res_noise_ratio | 0.9 to 1.1 | 1 |  | ff_cold | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| loop_margin | stability.loop_margin_db | <= -10 | -5.476 | dB | ff_hot | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| noise | noise.noise_uv | none, recorded only | 1183 | uV | ff_hot | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| noise_gain2 | noise.noise_gain2_uv | none, recorded only | 1117 | uV | ff_hot | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| settle_error | step.err_1us_mv | none, recorded only | 0.03974 | mV | tt vdd=1.62 | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| gain2_switch | g2_parts.ron_max_kohm | <= 3 | 2.591 | kOhm | ss_cold | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| gain2_divider | g2_parts.divider_kohm | >= 200 | 212.6 | kOhm | ff_cold | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| gain2_error | g2_loop.gain_err_pct | <= 0.063 | 0.0127 | % | ff_hot | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| gain2_bandwidth | g2_loop.bw_min_mhz | >= 2.5 | 3.091 | MHz | ss_hot | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| gain2_pm | g2_loop.pm_min_deg | >= 55 | 80.11 | deg | ff_cold | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |
| gain2_settle | g2_step.settle_us | <= 1.5 | 1.048 | us | ss_cold vdd=1.62 | input_core extracted, other blocks schematic | signoff run signoff/kelrail.toml |

Every row ran with exactly 5 uA into IBIAS. The iq figure is taken with INP at VDD/2, and the supply current is higher where the pairs hand over, near CM 1.4 V and above at tt. The psrr figure is taken at CM VDD/2, and PSRR fails the stretch row's 55 dB near the top of the input range at 125 C. The track rows ramp the triangle from 0.1 V to VDD - 0.1 V in 50 us and back in 50 us. The note under the datasheet's results gives the figures away from these conditions.

That run ended SIGNOFF OPEN, so the buffer is not signed off. Every row of the specification and every locked row is met at every corner, except the stretch row psrr near the top of the input range. Two rows of our own are missed and stand on signoff/pending: slew, where the switch takes the P tail on a rising edge before the square-root loop has raised the N tail (out of reach after the three attempts in doc/attempts/, with the analysis in doc/notes/slew_rising_edge.rst), and loop_margin, where a lightly damped pole pair in the output path takes the phase through -180 degrees at CM VDD - 0.1 V (doc/notes/loop_double_injection.rst). signoff/pending also keeps what no row catches yet: the first stage's gain at CM 0.1 V, A2 when sourcing 20 kOhm, the excursion of OUT on a fast falling step (doc/notes/falling_edge_glitch.rst), and PSRR near the top of the input range (doc/notes/psrr_near_top.rst).

In the same CI run the drawn input core, `signoff run signoff/input_core.toml`, ended SIGNOFF PASS: zero DRC errors in Magic and in the kit's KLayout deck, an LVS match in netgen, gm_flat on its extraction at every corner, and both planted faults caught (a halved loop feed device in the schematic and the layout script alike, and the P-pair well tied to the pair's common source).

![Input core layout](doc/input_core_layout.png)

## Using the repository

Two commands set everything up and run it, on a fresh clone with nothing in HOME:

    make          # makes the Python environment under build/, the gm/ID tables, the input core's layout and the Verilog-A model, and prints the results table at tt
    make test     # unit tests, then `signoff run` on each configuration in signoff/

The project needs these tools on the machine: ngspice 45, OpenVAF (which compiles the Verilog-A model), Magic, netgen and KLayout (which the sign-off runs for DRC, LVS and extraction), the sky130A PDK under `$PDK_ROOT`, the sign-off command `signoff`, and Debian's python3 with python3-venv. `make` installs numpy, matplotlib, pytest and gdstk, at the versions pinned in requirements.txt, into build/venv, and runs every Python step there. `make layout-plot` also needs `$PYTHON_EXE`, a Python with the klayout module.

`signoff` is the project's sign-off, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list, signoff/pending, which `make test` prints. `.ci/run` installs the Debian packages that the checks use and calls `make test`. After a whole run, `build/venv/bin/python scripts/results_table.py --from-run` prints the table above from its values, and `make datasheet` writes doc/datasheet.md from the same run.

Runs too long for CI are make targets whose output is recorded under doc/, failures too: `make crossings` (doc/crossings.rst), `make gm-mismatch` (doc/gm_mismatch.rst), `make startup-long` (doc/startup_long.rst), `make loop-steps` (doc/loop_steps.rst) and `make thd`, the model's distortion with a full-scale 100 kHz sine (doc/model_thd.rst). The sign-off runs behind the figures here, with their times, are listed in doc/bench_runs.rst.

## Design

The P pair (pfet_01v8_lvt, 16 fingers of 30/0.5, 120 um² a device) sits in an n-well tied to VDD. The N pair is nfet_01v8_lvt, 4 fingers of 5/1.5 a side. Both pairs run in weak inversion at 1.62 V, where gm is nearly proportional to current, so the square-root loop was fitted to the pairs' own gm sweep. It keeps IN + IP close to constant with M·Iref = 12.5 uA, M = 2.2 and a standing current of about one Iref (Iref near 5.7 uA, from the runs in doc/notes/tail_current_weak_inversion.rst). The P tail's current is taken away by a current switch with its gate at VREF. The loop subtracts the switch current from a half-scale replica of the tail that drains through a half-scale replica of the switch, so the replica sits at the real tail's drain voltage. An alternating translinear loop sets the N tail, which is clamped at M·Iref by a shunt.

VREF is made in the bias block as VDD less a switch replica and one saturation voltage, and reaches the switch through a low-pass of triode pfets and a 3.2 pF MIM capacitor. A bypass gate shorts the low-pass whenever VREF leaves a window of about 40 mV either side of its unfiltered node, and only while the bias current is valid. Two comparators watch the window, and a hold node keeps the bypass on for 45 us to 125 us after VREF is back inside, so the filter's own gate capacitance settles before it lets go (runs in doc/notes/vref_bypass.rst). The hold node starts discharged, so the same bypass carries VREF up at power-up.

The summing stage folds the N-pair drains into pfet_01v8 sources of 20 uA a side (8 fingers of 30/4) with lvt cascodes of 160/1. Each top cascode is regulated by a one-transistor booster that holds its folding node one lvt source-gate voltage under VDD, which keeps the first stage's gain at 125 C with a fast pfet. The P-pair drains fold into a cascoded nfet_01v8 mirror (5 fingers of 30/2 a side), which holds the bottom folding nodes near 0.18 V so that the P pair keeps its headroom at CM 0 (operating-point runs in doc/notes/gain_at_125c.rst). A floating class-AB pair between GP and GN, biased by replica stacks in the bias block, sets about 70 uA in the output devices (pfet_01v8_lvt 150/1, nfet_01v8_lvt 60/0.5). Miller capacitors return from OUT to NDN (1.7 pF) and PDN (0.3 pF), and 1.8 pF bypasses the mirror-side replica pair, which would otherwise leave a soft node in the mirrored half of the signal and cost phase margin when the N pair works alone near VDD (runs in doc/notes/phase_margin_ff_hot.rst).

The testbenches open the loop between OUT and SENSE by double injection: one AC run with a series voltage source there and one with a shunt current source, combined by benches/loop_gain.py, so that the load on SENSE is not read as loop gain (doc/notes/loop_double_injection.rst).

Design notes for each failure met on the way are in doc/notes/, and doc/design_review.rst keeps the review findings with the run that covers each one.

## Gain of two

The select block (cells/gain_select.spice) holds a divider of two equal halves of res_high_po (four segments of 1.41/137 each) from SENSE to REF, always connected. With GAIN2 low, two lvt transmission gates in series tie INN to SENSE. With GAIN2 high they open, the node between them is held at REF so that the outer gate's leakage at 125 C does not reach the tap, and a third gate ties INN to the divider's midpoint. A MIM capacitor across the upper half, switched in with the mode, cancels the pole that the tap's resistance makes with INN's capacitance (doc/notes/gain_of_two.rst). The mode's own rows, with REF at VDD/2, are the gain2 rows of the results table.

## Files

| Path | Contents |
|---|---|
| cells/ | one block a file (bias, input_core, summing, output_stage, gain_select) and the top level kelrail |
| layout/ | the gdstk script of the input core and its picture script; the GDS goes to build/layout/ |
| benches/ | ngspice testbenches, one for each figure family, the loop-gain and operating-point posts, and the configuration of the runs outside CI |
| sizing/ | the gm/ID table builder; tables go to build/gmid/ |
| model/ | the Verilog-A model, its characterisation command and fit, and the distortion run; the compiled model goes to build/ |
| signoff/ | the sign-off configurations, the copies of the locked limits, and the pending list |
| scripts/ | the results table, the datasheet with its error budget and plots, the record writer of the make targets, and the pytest wrapper |
| tests/ | unit tests of our own measurement code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review table, design notes, the recorded runs, the plots, and the generated datasheet |
| requirements.txt | the pinned Python packages of the environment that make builds under build/ |
