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

RESULTS_TABLE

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
| tests/ | unit tests of our own measurement code, with their inputs in tests/cases/ |
| doc/ | the design review table, design notes, and plots |

## Gain of two (not built yet)

A later mode adds a divider of two equal res_high_po resistors from OUT to a reference pin REF, always connected, with a total of 200 kOhm or more. A static pin GAIN2 selects, through transmission gates of 3 kOhm or less at ss_cold, whether INN is tied to OUT or to the divider's midpoint. INN then sees the divider's parallel resistance (50 kOhm for 100 k + 100 k) with about 0.5 pF of input capacitance, a pole near 6 MHz that would leave about 43 degrees of phase margin. A cap_mim_m3_1 capacitor about equal to INN's capacitance is therefore placed across the OUT-to-midpoint resistor, which cancels that pole, and the mode gets its own phase-margin row of 55 degrees or more at every corner, beside its gain-error and bandwidth rows.
