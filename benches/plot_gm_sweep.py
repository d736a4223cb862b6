#!/usr/bin/env python3
"""Plot gm and tail currents against CM from the gm_sweep bench's gm_sweep.txt."""
import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def load(path):
    # wrdata writes an x,y pair for every vector: CM, gm, CM, IN, CM, IP
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6:
        raise SystemExit(f"{path}: expected 6 columns from wrdata, found {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def flatness(gm):
    """Mean gm and the worst deviation from it in percent."""
    gm = np.asarray(gm, dtype=float)
    if gm.size == 0 or not np.all(np.isfinite(gm)):
        raise SystemExit("gm sweep: no usable gm values")
    mean = gm.mean()
    return mean, 100 * np.max(np.abs(gm / mean - 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="gm_sweep.txt", help="wrdata output of benches/gm_sweep.sp")
    parser.add_argument("-o", "--output", default="doc/gm_sweep_tt.png")
    parser.add_argument("--title", default="Input gm at tt")
    parser.add_argument("--run", default="signoff sim signoff/kelrail.toml gm_sweep --corner tt",
                        help="the run that made the data, printed under the plot")
    parser.add_argument("--netlist", default="input core extracted, other blocks schematic",
                        help="what the run simulated, for the footer")
    args = parser.parse_args()

    cm, gm, n_tail, p_tail = load(args.data)
    mean, deviation = flatness(gm)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    top.plot(cm, gm, color="black")
    top.axhline(mean, color="grey", linestyle="--", linewidth=0.8, label="mean")
    for bound in (0.85, 1.15):
        top.axhline(bound * mean, color="tab:red", linestyle=":", linewidth=1.0,
                    label="mean +-15%" if bound > 1 else None)
    top.legend(loc="lower left")
    top.set_ylabel("gm (uS)")
    top.set_title(f"{args.title}: mean {mean:.1f} uS, worst deviation {deviation:.2f}%")
    top.grid(alpha=0.3)

    bottom.plot(cm, n_tail, label="N pair")
    bottom.plot(cm, p_tail, label="P pair")
    bottom.set_xlabel("input common mode (V)")
    bottom.set_ylabel("pair current (uA)")
    bottom.legend()
    bottom.grid(alpha=0.3)

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.text(0.01, 0.005, f"run: {args.run} ({args.netlist})", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output, dpi=120)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
