#!/usr/bin/env python3
"""Write the record of a make target's signoff sim runs, failures too, as reStructuredText."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

EXIT = re.compile(r"(?m)^exit status (\d+)\s*$")
RUNS = re.compile(r"(?m)runs in (\S+)\s*$")


class RecordError(Exception):
    pass


def statistics(values):
    """Mean, sample sigma and mean +- 3 sigma of a list of floats."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise RecordError(f"{len(values)} usable values, at least 2 finite ones are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"count": len(values), "mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "least": min(values), "greatest": max(values)}


def read_output(path):
    """The sim's output with the exit status line that make appends."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    status = EXIT.findall(text)
    if len(status) != 1:
        raise RecordError(f"{path} holds no single 'exit status N' line")
    return text, int(status[0])


def run_logs(text):
    """{run folder name: its run.log and post.log text} of every run under the folder that the sim names."""
    found = RUNS.findall(text)
    if not found:
        return {}
    logs = {}
    for folder in sorted(path.parent for path in Path(found[-1]).glob("*/*/run.log")):
        logs[folder.name] = "".join((folder / name).read_text(errors="replace") for name in ("run.log", "post.log")
                                    if (folder / name).exists())
    return logs


def figure_values(logs, name):
    """The value printed as NAME in each run; None where a run printed none or more than one."""
    pattern = re.compile(rf"(?m)^{re.escape(name)} = (\S+)\s*$")
    values = {}
    for run, text in logs.items():
        found = pattern.findall(text)
        try:
            values[run] = float(found[0]) if len(found) == 1 else None
        except ValueError:
            values[run] = None
    return values


def section(command, text, status, prefixes, figure):
    lines = [f"``{command}``", "", f"Exit status {status}.", ""]
    printed = [line for line in text.splitlines() if line.strip() and not EXIT.match(line)]
    lines += ["Output of the sim::", ""] + [f"    {line}" for line in printed or ["(nothing)"]] + [""]
    logs = run_logs(text)
    if prefixes:
        lines += ["Lines of the benches::", ""]
        quoted = [f"    {run}: {line.strip()}" for run, log in logs.items() for line in log.splitlines()
                  if line.strip().startswith(tuple(prefixes))]
        lines += quoted or ["    (none)"]
        lines.append("")
    if figure:
        values = figure_values(logs, figure)
        # with mismatch samples, the nominal run beside them stays out of the statistics
        if any("_sample_" in run for run in values):
            values = {run: value for run, value in values.items() if "_sample_" in run}
        missing = sorted(run for run, value in values.items() if value is None)
        usable = [value for value in values.values() if value is not None]
        lines += [f"{figure} over {len(values)} runs, of which {len(missing)} printed no value.", ""]
        if missing:
            lines += ["Runs without a value::", ""] + [f"    {run}" for run in missing] + [""]
        try:
            stats = statistics(usable)
        except RecordError as error:
            lines += [f"No statistics: {error}.", ""]
        else:
            lines += ["=========  ========  =========  ==============  ==============  ========  ========",
                      "Values     Mean      Sigma      Mean - 3 sigma  Mean + 3 sigma  Least     Greatest",
                      "=========  ========  =========  ==============  ==============  ========  ========",
                      f"{stats['count']:<9}  {stats['mean']:<8.4g}  {stats['sigma']:<9.4g}  {stats['low']:<14.4g}  "
                      f"{stats['high']:<14.4g}  {stats['least']:<8.4g}  {stats['greatest']:<8.4g}",
                      "=========  ========  =========  ==============  ==============  ========  ========", ""]
    return lines


def corner_table(config):
    """The corners that a configuration defines itself, as a table."""
    try:
        corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{config}: {error}") from None
    if not corners:
        raise RecordError(f"{config} defines no corner")
    rule = "======================  =======  ======  ===========  ========"
    lines = [f"Corners of {config}:", "", rule, "Corner                  Process  VDD     Temperature  Passives", rule]
    for corner in corners:
        passives = f"{corner.get('res', 'typical')} res, {corner.get('cap', 'typical')} cap"
        lines.append(f"{corner['name']:<22}  {corner['process']:<7}  {corner['vdd']:<4} V  {corner['temp']:>4} C       "
                     f"{passives}")
    return lines + [rule, ""]


def record(title, target, runs, prefixes=(), figure=None, corners=None):
    lines = [title, "=" * len(title), "",
             f"Written by ``make {target}`` (scripts/record_runs.py) from the runs below, whatever their outcome. "
             "The last line of each run's output names the blocks it simulated as schematics; "
             "the others were simulated from their extracted layout.", ""]
    if corners:
        lines += corner_table(corners)
    for command, output in runs:
        text, status = read_output(output)
        lines += section(command, text, status, prefixes, figure)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--title", required=True)
    parser.add_argument("--target", required=True, help="the make target, for the opening line")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("COMMAND", "OUTPUT"),
                        help="a command as it was run, and the file holding its output and exit status")
    parser.add_argument("--lines", action="append", default=[], metavar="PREFIX",
                        help="quote the run logs' lines that start with this")
    parser.add_argument("--figure", help="mean and sigma of this figure over the runs")
    parser.add_argument("--corners", metavar="TOML", help="list the corners that this configuration defines")
    parser.add_argument("-o", "--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = record(arguments.title, arguments.target, arguments.run, arguments.lines, arguments.figure,
                      arguments.corners)
    except RecordError as error:
        print(f"record_runs: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
