#!/usr/bin/env python3
"""Draw the datasheet's plots from the waveforms that the benches of a sign-off run wrote with wrdata."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_values import Run, RunError, add_run_arguments, bench_runs, load_config  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZE = (7, 4.8)
DPI = 100


def load_columns(path, vectors):
    """x and y of each vector that wrdata wrote, as x,y pairs in that order."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunError(f"{path} cannot be read: {error}") from error
    if data.shape[1] != 2 * vectors or data.shape[0] < 2:
        raise RunError(f"{path}: expected {2 * vectors} columns from wrdata, found {data.shape[1]} "
                       f"in {data.shape[0]} lines")
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path} holds a value that is not a number")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(vectors)]


def cm_label(parameters):
    side = float(parameters.get("cmside", 0))
    gap = parameters.get("cmgap", "0.1")
    if side < 0:
        return f"CM {gap} V"
    if side > 0:
        return f"CM VDD - {gap} V"
    return "CM VDD/2"


def run_label(parameters, shown=("cmside", "cmgap")):
    """The CM of a run in words, and any other parameter of its folder name except the supply."""
    parameters = dict(parameters)
    others = " ".join(f"{key}={value}" for key, value in parameters.items() if key not in shown + ("vdd",))
    words = [cm_label(parameters)] if "cmside" in shown and "cmside" in parameters else []
    return ", ".join(words + ([others] if others else []))


def collect(source, bench, filename, corners):
    """Files one bench wrote at every run, and the runs (or whole corners) that left none."""
    runs = bench_runs(source["spec"], bench, corners)
    found, missing = {}, []
    for key, folder in runs.items():
        if (folder / filename).is_file():
            found[key] = folder / filename
        else:
            missing.append(folder.name)
    seen = {corner for corner, _ in runs}
    missing += [corner for corner in corners if corner not in seen]
    return found, missing


def footer(figure, source, netlist, missing):
    text = f"run: {source['command']} ({source['date']}); {netlist}"
    if missing:
        text += f"\nno waveform from: {', '.join(missing)}"
    figure.text(0.01, 0.005, text, fontsize=7, color="grey" if not missing else "tab:red", va="bottom")


def save(figure, output, missing):
    figure.tight_layout(rect=(0, 0.06 if missing else 0.035, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def gm_plot(run, output, netlist):
    source = run.source("gm_sweep")
    corners = list(run.config["corners"])
    found, missing = collect(source, "gm_sweep", "gm_sweep.txt", corners)
    if not found:
        raise RunError(f"no gm_sweep.txt in any run under {source['spec']}")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        for (name, parameters), path in found.items():
            if name != corner:
                continue
            cm, (gm, _, _) = load_columns(path, 3)
            deviation = 100 * np.max(np.abs(gm / gm.mean() - 1))
            axes.plot(cm, gm, label=f"{corner}, {deviation:.1f}% from its mean")
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("total input gm (uS)")
    axes.set_title("Input gm against common mode")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    footer(figure, source, netlist, missing)
    save(figure, output, missing)
    return missing


def loop_plot(run, output, netlist, corners):
    source = run.source("ac_loop")
    found, missing = collect(source, "ac_loop", "ac_loop.txt", list(run.config["corners"]))
    picked = {key: path for key, path in found.items() if key[0] in corners}
    if not picked:
        raise RunError(f"no ac_loop.txt at {', '.join(corners)} under {source['spec']}")
    missing = [name for name in missing if any(name == corner or name.startswith(corner + "_") for corner in corners)]
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    styles = ["-", "--"]
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for style, corner in zip(styles, corners):
        runs = sorted((key, path) for key, path in picked.items() if key[0] == corner)
        for index, ((name, parameters), path) in enumerate(runs):
            frequency, (gain, phase) = load_columns(path, 2)
            label = f"{corner}, {run_label(parameters)}"
            color = colors[index % len(colors)]
            gain_axes.semilogx(frequency, gain, style, color=color, label=label)
            phase_axes.semilogx(frequency, phase, style, color=color, label=label)
    gain_axes.axhline(0, color="black", linewidth=0.6)
    phase_axes.axhline(-180 + 55, color="tab:red", linestyle=":", linewidth=1, label="55 degrees of margin")
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_xlim(10, 1e9)
    gain_axes.set_title("Loop gain and phase, 2 pF with 20 kOhm")
    phase_axes.legend(fontsize=7, ncol=2)
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    footer(figure, source, netlist, missing)
    save(figure, output, missing)
    return missing


def step_plot(run, output, netlist):
    source = run.source("step")
    corners = list(run.config["corners"])
    found, missing = collect(source, "step", "step.txt", corners)
    if not found:
        raise RunError(f"no step.txt in any run under {source['spec']}")
    figure, (wave_axes, error_axes) = plt.subplots(2, 1, figsize=(7, 6))
    drawn_input = False
    for corner in corners:
        for (name, parameters), path in found.items():
            if name != corner:
                continue
            time, (source_in, out) = load_columns(path, 2)
            if not drawn_input:
                wave_axes.plot(1e6 * time, source_in, color="grey", linestyle="--", label="INP")
                drawn_input = True
            extra = run_label(parameters, shown=())
            line, = wave_axes.plot(1e6 * time, out, label=f"OUT, {corner}" + (f", {extra}" if extra else ""))
            high = np.interp(5.99e-6, time, out)
            low = out[-1]
            # 2 ns steps on a 3 us window keep the figure small and lose no settling detail
            after = np.arange(0, 3e-6, 2e-9)
            for edge, final, style in ((1e-6, high, "-"), (6e-6, low, "--")):
                error = np.maximum(1e3 * np.abs(np.interp(edge + after, time, out) - final), 1e-4)
                error_axes.semilogy(1e6 * after, error, style, color=line.get_color())
    wave_axes.set_xlabel("time (us)")
    wave_axes.set_ylabel("voltage (V)")
    wave_axes.set_title("0.3 V to 1.3 V step and back, unity-gain buffer at 1.62 V with 2 pF")
    wave_axes.legend(fontsize=7, ncol=2)
    error_axes.axhline(1, color="tab:red", linestyle=":", linewidth=1, label="0.1% of the step")
    error_axes.axvline(1, color="black", linewidth=0.6)
    error_axes.set_xlabel("time after the edge (us); rising edge solid, falling edge dashed")
    error_axes.set_ylabel("|OUT - final| (mV)")
    error_axes.set_ylim(1e-3, 2e3)
    error_axes.legend(fontsize=7)
    for axes in (wave_axes, error_axes):
        axes.grid(alpha=0.3, which="both")
    footer(figure, source, netlist, missing)
    save(figure, output, missing)
    return missing


def startup_plot(run, output, netlist, corner):
    source = run.source("startup")
    found, missing = collect(source, "startup", "startup.txt", list(run.config["corners"]))
    picked = sorted((key, path) for key, path in found.items() if key[0] == corner)
    if not picked:
        raise RunError(f"no startup.txt at {corner} under {source['spec']}")
    missing = [name for name in missing if name == corner or name.startswith(corner + "_")]
    figure, (out_axes, vref_axes) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    # CM VDD/2 is run once for each cmgap, so its second run is left out
    labels = set()
    for (name, parameters), path in picked:
        label = run_label(parameters)
        if label in labels:
            continue
        labels.add(label)
        time, (vdd, _, out, vref) = load_columns(path, 4)
        if len(labels) == 1:
            out_axes.plot(1e6 * time, vdd, color="black", linestyle="--", label="VDD")
        line, = out_axes.plot(1e6 * time, out, label=f"OUT, {label}")
        vref_axes.plot(1e6 * time, vref, color=line.get_color(), label=label)
    out_axes.set_ylabel("voltage (V)")
    out_axes.set_title(f"Start-up at {corner}: VDD and IBIAS ramp in 10 us")
    out_axes.legend(fontsize=7, ncol=2, loc="center right")
    vref_axes.set_ylabel("VREF (V)")
    vref_axes.set_xlabel("time (us)")
    for axes in (out_axes, vref_axes):
        axes.grid(alpha=0.3)
    footer(figure, source, netlist, missing)
    save(figure, output, missing)
    return missing


def worst_corner(run, figure, lowest):
    """Corner of a figure's worst value in the run, or None where the run has none."""
    lines = []
    for row in run.config["rows"]:
        if row.get("figure") == figure:
            lines += run.lines(row)[0]
    if not lines:
        return None
    pick = min(lines, key=lambda line: line["value"]) if lowest else max(lines, key=lambda line: line["value"])
    return pick["where"].split()[0]


def draw_all(run, folder, netlist):
    """Every plot of the datasheet as (file, what it shows, runs that left no waveform, why it was not drawn)."""
    folder = Path(folder)
    pm_corner = worst_corner(run, "ac_loop.pm_deg", lowest=True)
    loop_corners = ["tt"] + ([pm_corner] if pm_corner and pm_corner != "tt" else [])
    startup_corner = worst_corner(run, "startup.startup_us", lowest=False) or "tt"
    plots = [
        ("datasheet_gm.png", "gm against CM at every corner",
         lambda output: gm_plot(run, output, netlist)),
        ("datasheet_loop.png", f"loop gain and phase at the three CMs at {' and '.join(loop_corners)}",
         lambda output: loop_plot(run, output, netlist, loop_corners)),
        ("datasheet_step.png", "the 0.3 V to 1.3 V step at every corner",
         lambda output: step_plot(run, output, netlist)),
        ("datasheet_startup.png", f"start-up at every CM at {startup_corner}",
         lambda output: startup_plot(run, output, netlist, startup_corner)),
    ]
    drawn = []
    for name, what, draw in plots:
        try:
            drawn.append((name, what, draw(folder / name), None))
        except RunError as error:
            drawn.append((name, what, [], str(error)))
    return drawn


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_run_arguments(parser, "waveforms")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "kelrail.toml"))
    parser.add_argument("-o", "--output", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--netlist", default="input core extracted, other blocks schematic")
    arguments = parser.parse_args()
    try:
        config = load_config(arguments.config)
        drawn = draw_all(Run(arguments.run, config, arguments.sim), arguments.output, arguments.netlist)
    except RunError as error:
        sys.exit(f"datasheet plots: {error}")
    for name, what, missing, error in drawn:
        if error:
            print(f"not drawn: {name} ({what}): {error}", file=sys.stderr)
        else:
            print(f"wrote {Path(arguments.output) / name}: {what}"
                  + (f"; no waveform from {', '.join(missing)}" if missing else ""))
    if any(missing or error for _, _, missing, error in drawn):
        sys.exit("datasheet plots: the run lacks waveforms, listed above")


if __name__ == "__main__":
    main()
