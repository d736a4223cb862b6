#!/usr/bin/env python3
"""Distortion of the kelrail model as a unity-gain buffer, written to a reStructuredText record."""

import argparse
import os
import sys
from pathlib import Path

import characterise
import fit

FREQUENCY = 1e5
PERIODS = 4
SETTLE_PERIODS = 2
GAP = 0.1
# the second run's finer step shows how much of the figure is the transient's own error
STEPS = (2e-9, 0.5e-9)


def deck(header, card, vdd, step):
    amplitude = vdd / 2 - GAP
    stop = (SETTLE_PERIODS + PERIODS) / FREQUENCY
    return f"""* kelrail model: full-scale sine into 2 pF in unity gain
.include {header}
{characterise.model_wrapper(card)}
vdd vdd 0 {{vdd}}
vbs vbs 0 {{vdd}}
ib vbs ibias 5u

vin src 0 sin({vdd / 2} {amplitude} {FREQUENCY:g})
rin src inp 1k
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
cl out 0 2p
vfb out sense 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata sine.txt v(out) v(src)
.endc
.end
"""


def record(command, fitted, vdd, runs, source):
    rule = "=" * 34 + "  " + "=" * 10
    rows = [f"{'THD at OUT, maximum step %g ns' % (step * 1e9):<34}  {thd:.1f} dB" for step, (thd, _) in runs]
    return "\n".join([
        "Distortion of the model at tt",
        "=============================",
        "",
        "Written by ``make thd`` (model/thd.py). The Verilog-A model, with the parameters fitted at tt by "
        f"``{command}`` (in {fitted}), buffers a {FREQUENCY / 1e3:g} kHz sine from {GAP} V to VDD - {GAP} V "
        f"at VDD = {vdd} V in unity gain into 2 pF, through 1 kOhm from the source. The FFT takes the last "
        f"{PERIODS} of {SETTLE_PERIODS + PERIODS} periods, resampled evenly, and the THD sums the 2nd to "
        "9th harmonics. The transient runs twice, the second time with a quarter of the maximum step, "
        "and the source's own THD through the same FFT shows the floor of the resampling.",
        "",
        rule,
        f"{'Figure':<34}  Value",
        rule,
        *rows,
        f"{'Fundamental at OUT':<34}  {runs[-1][1][1]:.4f} V",
        f"{'THD of the source, same FFT':<34}  {source[0]:.1f} dB",
        rule,
        "",
        "The model holds the transistors' gm, its share between the output gates, the slew current and "
        "the offset against common mode as tables at nine common modes, interpolated linearly, so its "
        "distortion comes from those tables and from the loop gain at 100 kHz. It leaves out the output "
        "devices' own nonlinearity and the input pairs' handover within a table step.",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fitted", required=True, help="the model bench's run folder at tt")
    parser.add_argument("--spice", required=True, help="the folder of signoff's .spiceinit, which loads the model")
    parser.add_argument("--run", required=True, help="the command that fitted the parameters")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()

    fitted = Path(arguments.fitted)
    header, card = fitted / "header.spice", fitted / characterise.MODEL_FILE
    try:
        for path in (header, card, Path(arguments.spice) / ".spiceinit"):
            if not path.exists():
                raise characterise.BenchError(f"{path} is missing; run the model bench at tt first")
        vdd = next(float(line.split("=", 1)[1]) for line in header.read_text().splitlines()
                   if line.startswith(".param vdd="))
        os.environ["SPICE_USERINIT_DIR"] = str(Path(arguments.spice).resolve())
        runs = []
        for step in STEPS:
            characterise.run_ngspice(fitted / "model_thd.sp", deck(header, card, vdd, step))
            time, found = fit.read_wrdata(fitted / "sine.txt")
            runs.append((step, (fit.harmonic_distortion(time, found["v(out)"], FREQUENCY, PERIODS))))
        source = fit.harmonic_distortion(time, found["v(src)"], FREQUENCY, PERIODS)
    except (characterise.BenchError, fit.FitError, OSError, StopIteration, ValueError, KeyError) as error:
        print(f"thd: {error}")
        return 1
    Path(arguments.output).write_text(record(arguments.run, arguments.fitted, vdd, runs, source))
    print(f"thd_db = {runs[-1][1][0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
