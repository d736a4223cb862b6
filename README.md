# kelrail

kelrail is a rail-to-rail-input buffer amplifier IP for SKY130 sensor chips. It takes an input whose common mode may sit anywhere from VSS to VDD and drives a 2 pF sampling capacitor with a unity-gain frequency of 5 MHz or more, from 1.62 V to 1.98 V and from -40 C to 125 C. It is a two-stage CMOS amplifier. Complementary lvt input pairs feed a folded-cascode summing stage, which drives a class-AB common-source output stage with cascoded Miller compensation in cap_mim_m3_1. The tail currents of the two pairs are set by a square-root translinear loop, so the total input transconductance stays flat while the pairs hand over.

```
                 IBIAS (5 uA)
                      │
                 ┌────▼────┐  VBP VCP VCN VBN VREF VABP VABN
                 │  bias   ├────────────┬──────────────────────┐
                 └─────────┘            │                      │
                                        ▼                      ▼
  INP ──►  ┌───────────────┐ NDP NDN ┌───────────────┐  GP  ┌───────────────┐
  INN ──►  │  input_core   ├────────►│    summing    ├─────►│ output_stage  ├──► OUT
           │ N pair, P pair│ PDP PDN │ folded cascode│  GN  │ class-AB pair │
           │ sqrt loop     ├────────►│ class-AB ctrl ├─────►│ Miller caps   │
           └───────────────┘         └───────▲───────┘      └───────┬───────┘
                                             └──── NDN, PDN ◄───────┘
```

## Results

The table below is the typical corner (tt, 1.8 V, 27 C, 1.62 V where a row sets it) on the schematic netlists of the four blocks with estimated wire loads. It was printed by `make results`, which runs each bench through `signoff sim` and takes the worst value of each row over its conditions. The Verilog-A model rows (model_agree, model_ugf) have no figure yet because the model is not built.

| Row | Figure | Limit | Worst at tt | Unit | Where | Netlist | Run |
|---|---|---|---|---|---|---|---|
| gm_flat | gm_sweep.gm_dev_pct | <= 15 | 4.594 | % | tt | schematic | signoff sim signoff/kelrail.toml gm_sweep --corner tt |
| gain | ac_open.gain_db | >= 70 | 73.81 | dB | tt cmgap=0.1 cmside=1 | schematic | signoff sim signoff/kelrail.toml ac_open --corner tt |
| ugf | ac_loop.ugf_mhz | >= 5 | 7.815 | MHz | tt cmgap=0.1 cmside=1 | schematic | signoff sim signoff/kelrail.toml ac_loop --corner tt |
| pm | ac_loop.pm_deg | >= 55 | 71.56 | deg | tt cmgap=0.1 cmside=1 | schematic | signoff sim signoff/kelrail.toml ac_loop --corner tt |
| stability | stability.pm_min_deg | >= 55 | 69.89 | deg | tt | schematic | signoff sim signoff/kelrail.toml stability --corner tt |
| settle | step.settle_us | <= 1.5 | 0.6599 | us | tt vdd=1.62 | schematic | signoff sim signoff/kelrail.toml step --corner tt |
| offset_mid | offset.vos_mv | -9 to 9 | 6.79 | mV | tt cmside=0, 3sigma of 30 samples | schematic | signoff sim signoff/kelrail.toml offset --corner tt |
| offset_rail | offset.vos_mv | -12 to 12 | 7.273 | mV | tt cmgap=0 cmside=-1, 3sigma of 30 samples | schematic | signoff sim signoff/kelrail.toml offset --corner tt |
| cmrr | cmrr.cmrr_db | >= 70 | 78.72 | dB | tt | schematic | signoff sim signoff/kelrail.toml cmrr --corner tt |
| psrr | psrr.psrr_db | >= 55 | 65.64 | dB | tt | schematic | signoff sim signoff/kelrail.toml psrr --corner tt |
| swing_high | swing.gap_high_mv | <= 150 | 4.053 | mV | tt vdd=1.62 | schematic | signoff sim signoff/kelrail.toml swing --corner tt |
| swing_low | swing.gap_low_mv | <= 150 | 1.83 | mV | tt vdd=1.62 | schematic | signoff sim signoff/kelrail.toml swing --corner tt |
| iq | iq.iq_ua | <= 300 | 175.3 | uA | tt | schematic | signoff sim signoff/kelrail.toml iq --corner tt |
| track_tt | track.err_mv | <= 3 | 0.8093 | mV | tt | schematic | signoff sim signoff/kelrail.toml track --corner tt |
| track | track.err_mv | <= 5 | 0.8093 | mV | tt | schematic | signoff sim signoff/kelrail.toml track --corner tt |
| startup | startup.startup_us | <= 5 | 0 | us | tt cmgap=0.1 cmside=-1 | schematic | signoff sim signoff/kelrail.toml startup --corner tt |

At the other corners every row is met except the open-loop gain at 125 C (39.8 dB to 60.9 dB at ff_hot, and 60.2 dB and 62.2 dB at ss_hot with CM 0.1 V from a rail), which `signoff run signoff/kelrail.toml` reports and `signoff/pending` explains. The input gm against common mode at tt is plotted in doc/gm_sweep_tt.png (from `make plots`, which runs gm_sweep at tt). Its 4.6% ripple comes mostly from a residual N-tail current of about 0.3 uA that flows from CM 0.3 V up, from the dip where the loop law bends too far at the crossing (CM 1.28 V), and from body effect, which raises gm by 1.5% to 3% across each single-pair region.

## Design

The P pair (pfet_01v8_lvt, 8 fingers of 30/0.5 a side, 120 um² a device) sits in an n-well tied to VDD. The N pair is nfet_01v8_lvt, 4 fingers of 5/1.5 a side. Both pairs run in weak inversion at 1.62 V, where gm is nearly proportional to current, so the square-root loop was fitted to the pairs' own gm sweep. It keeps IN + IP close to constant with M·Iref = 12.5 uA, M = 2.2 and a standing current of about one Iref (Iref near 5.7 uA). The P tail's current is taken away by a current switch with its gate at VREF. The loop subtracts the switch current from a half-scale replica of the tail that drains through a half-scale replica of the switch, so the replica sits at the real tail's drain voltage. An alternating translinear loop sets the N tail, which is clamped at M·Iref by a shunt. VREF is made in the bias block as VDD less a switch replica and one saturation voltage, and reaches the switch through a low-pass of triode pfets and a 3.2 pF MIM capacitor.

The summing stage folds the N-pair drains into pfet_01v8 sources of 40 uA a side (8 fingers of 30/4, 960 um² a side) with pfet_01v8_lvt cascodes at L = 1 um, and the P-pair drains into a cascoded nfet_01v8 mirror (5 fingers of 15/4 a side, 300 um²). A floating class-AB pair between GP and GN, biased by replica stacks in the bias block, sets about 20 uA in the weak-inversion output devices (pfet_01v8_lvt 150/1, nfet_01v8_lvt 60/0.5). Two 1.12 pF cap_mim_m3_1 Miller capacitors return from OUT to the output-side folding nodes. The quiescent current is 175 uA at tt (the iq row above).

Design notes for each failure met on the way are in doc/notes/, and the review of the plan with its corner runs is doc/design_review.rst.

## Ports

| Port | Direction | Function |
|---|---|---|
| INP | input | Non-inverting input, VSS to VDD |
| INN | input | Inverting input, tied to OUT for the buffer |
| OUT | output | Drives 2 pF, and 20 kOhm or more to mid-supply |
| IBIAS | input | 5 uA from the chip's reference, sunk into the IP |
| VDD, VSS | supply | 1.62 V to 1.98 V, and ground |

## Using the repository

Two commands set everything up and run it:

    make          # builds the gm/ID tables and prints the results table at tt
    make test     # unit tests, then `signoff run` on each configuration in signoff/

`.ci/run` installs what the checks use and calls `make test`.

The project needs these tools on the machine: ngspice 45, Python 3.11 with numpy, matplotlib and pytest, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line alone decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`, which CI prints.

## Files

| Path | Contents |
|---|---|
| cells/ | one block a file (bias, input_core, summing, output_stage) and the top level kelrail |
| benches/ | ngspice testbenches, one for each figure family, and the operating-point bench |
| sizing/ | the gm/ID table builder; tables go to build/gmid/ |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| scripts/ | the results table and the pytest wrapper that CI uses |
| tests/ | unit tests of our own measurement code, with their inputs in tests/cases/ |
| doc/ | the design review table, design notes in doc/notes/, and the gm plot (`make plots`) |

## Gain of two (not built yet)

A later mode adds a divider of two equal res_high_po resistors from OUT to a reference pin REF, always connected, with a total of 200 kOhm or more. A static pin GAIN2 selects, through transmission gates of 3 kOhm or less at ss_cold, whether INN is tied to OUT or to the divider's midpoint. INN then sees the divider's parallel resistance (50 kOhm for 100 k + 100 k) with about 0.5 pF of input capacitance, a pole near 6 MHz that would leave about 43 degrees of phase margin. A cap_mim_m3_1 capacitor about equal to INN's capacitance is therefore placed across the OUT-to-midpoint resistor, which cancels that pole, and the mode gets its own phase-margin row of 55 degrees or more at every corner, beside its gain-error and bandwidth rows.
