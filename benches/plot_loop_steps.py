#!/usr/bin/env python3
"""Plot the tail currents and VREF of benches/loop_steps.sp."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ("inp", "out", "ntail", "ptail", "vdd", "vref")


def load(path):
    """Time and the six traces that the deck writes, as x and y pairs."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(COLUMNS)}")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def plot(time, traces, title, out):
    figure, (signals, tails, supply) = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    microseconds = time * 1e6
    signals.plot(microseconds, traces["inp"], label="INP")
    signals.plot(microseconds, traces["out"], label="OUT")
    signals.set_ylabel("V")
    signals.legend(loc="upper right")
    tails.plot(microseconds, traces["ntail"], label="N pair")
    tails.plot(microseconds, traces["ptail"], label="P pair")
    tails.set_ylabel("tail current (uA)")
    tails.set_ylim(-1, 2.5 * max(np.median(traces["ntail"][traces["ntail"] > 1]), 1))
    tails.legend(loc="upper right")
    supply.plot(microseconds, traces["vdd"], label="VDD")
    supply.plot(microseconds, traces["vref"], label="VREF")
    supply.set_ylabel("V")
    supply.set_xlabel("time (us)")
    supply.legend(loc="center right")
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="loop_steps.txt from a run of the deck")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--title", default="Square-root loop and VREF through input and supply steps")
    arguments = parser.parse_args(argv)
    try:
        time, traces = load(arguments.data)
    except (OSError, ValueError) as error:
        print(f"plot_loop_steps: {error}", file=sys.stderr)
        return 1
    plot(time, traces, arguments.title, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
