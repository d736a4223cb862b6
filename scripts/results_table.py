#!/usr/bin/env python3
"""Print the results table: every bench run at one corner, or the worst of each row over a whole sign-off run."""
import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/kelrail.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--from-run", action="store_true",
                        help="read the values of the last `signoff run` of the configuration instead of simulating")
    arguments = parser.parse_args()

    config_path = ROOT / arguments.config
    name = config_path.stem
    config = tomllib.loads(config_path.read_text())
    if arguments.from_run:
        sys.exit(from_run(arguments.config, name, config))
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not benches:
        sys.exit(f"results: {arguments.config} names no bench")

    limits = row_limits(config)
    drawn = drawn_cells(config)
    print(f"| Row | Figure | Limit | Worst at {arguments.corner} | Unit | Where | Netlist | Status | Run |")
    print("|---|---|---|---|---|---|---|---|---|")
    failed = []
    for bench in benches:
        values = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / "values.csv"
        values.unlink(missing_ok=True)
        subprocess.run(["signoff", "sim", arguments.config, bench, "--corner", arguments.corner],
                       cwd=ROOT, capture_output=True, text=True)
        lines = bench_lines(bench, values, limits, drawn, command(arguments, bench))
        if not lines:
            lines = [f"| - | {bench} | | no result | | | | | {command(arguments, bench)} |"]
        if any("| no value |" in line or "| no result |" in line for line in lines):
            failed.append(bench)
        print("\n".join(lines))
    if failed:
        sys.exit(f"results: no figures from {', '.join(failed)}")


def bench_lines(bench, values, limits, drawn, run):
    """A line for each row that the bench feeds, or no line when it left no value at all. signoff sim
    also exits non-zero for a row that misses its limit, so the values decide, not the exit code."""
    found = {}
    if values.exists():
        with values.open() as handle:
            for row in csv.DictReader(handle):
                found.setdefault(row["row"], []).append(row)
    if not found:
        return []
    fed = [name for name, spec in limits.items() if spec.get("figure", "").split(".")[0] == bench]
    lines = []
    for row_name in fed + [name for name in found if name not in fed]:
        spec = limits.get(row_name, {})
        if row_name not in found:
            lines.append(f"| {row_name} | {spec.get('figure', bench)} | {limit_text(spec) or 'none, recorded only'} "
                         f"| no value | {spec.get('unit', '')} | | | no value | {run} |")
            continue
        pick = pick_worst(found[row_name], spec)
        value = float(pick["value"])
        lines.append(f"| {row_name} | {spec.get('figure', bench)} | {limit_text(spec) or 'none, recorded only'} "
                     f"| {value:.4g} | {pick['unit']} | {pick['where']} "
                     f"| {netlist_text(pick['netlist'], drawn, spec.get('figure', ''))} | {status(value, spec)} | {run} |")
    return lines


def status(value, spec):
    if "min" not in spec and "max" not in spec:
        return "recorded only"
    met = spec.get("min", value) <= value <= spec.get("max", value)
    if spec.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    return "met" if met else "missed"


def drawn_cells(config):
    return sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))


def row_limits(config):
    """The locked rows come from the included limits, our own rows from the configuration itself."""
    rows_of = tomllib.loads((ROOT / config["include"]).read_text()).get("spec", []) + config.get("spec", [])
    return {spec["name"]: spec for spec in rows_of}


def from_run(config_name, name, config, values=None):
    """Worst value of each row over every corner of the last whole run; a row with no value is printed as such."""
    values = Path(values) if values else ROOT / "build" / "signoff" / name / "spec" / "values.csv"
    if not values.exists():
        return f"results: {values} is missing, so `signoff run {config_name}` has not been run"
    limits = row_limits(config)
    drawn = drawn_cells(config)
    found = {}
    with values.open() as handle:
        for row in csv.DictReader(handle):
            found.setdefault(row["row"], []).append(row)
    if not found:
        return f"results: {values} holds no value"
    run = f"signoff run {config_name}"
    print("| Row | Figure | Limit | Worst | Unit | Where | Netlist | Run |")
    print("|---|---|---|---|---|---|---|---|")
    for row_name, spec in limits.items():
        rows = found.get(row_name)
        if not rows:
            print(f"| {row_name} | {spec.get('figure', '')} | {limit_text(spec) or 'none, recorded only'} | no value | {spec.get('unit', '')} | | | {run} |")
            continue
        pick = pick_worst(rows, spec)
        print(f"| {row_name} | {spec.get('figure', '')} | {limit_text(spec) or 'none, recorded only'} | {float(pick['value']):.4g} "
              f"| {pick['unit']} | {pick['where']} | {netlist_text(pick['netlist'], drawn, spec.get('figure', ''))} | {run} |")
    return 0


def netlist_text(label, drawn, figure=""):
    """signoff calls a run schematic while any block is one, so name the blocks simulated from their layout."""
    if label == "schematic" and drawn:
        blocks = f"{', '.join(drawn)} extracted, other blocks schematic"
        if figure.startswith("model."):
            return f"Verilog-A model fitted from {blocks}"
        return blocks
    return label


def command(arguments, bench):
    return f"signoff sim {arguments.config} {bench} --corner {arguments.corner}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f">= {spec['min']:g}"
    if "max" in spec:
        return f"<= {spec['max']:g}"
    return ""


def pick_worst(rows, spec):
    """The row's worst value: lowest against a min, highest against a max, farthest out of a band."""
    values = [float(row["value"]) for row in rows]
    if "min" in spec and "max" in spec:
        centre = (spec["min"] + spec["max"]) / 2
        index = max(range(len(values)), key=lambda i: abs(values[i] - centre))
    elif "min" in spec:
        index = min(range(len(values)), key=lambda i: values[i])
    else:
        index = max(range(len(values)), key=lambda i: values[i])
    return rows[index]


if __name__ == "__main__":
    main()
