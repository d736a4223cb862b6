#!/usr/bin/env python3
"""Saturation margins and branch currents from the files that benches/op.sp writes."""

import argparse
import math
import os
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

PARAMETERS = ("id", "vds", "vdsat")
SIDES = (("low", "op_low.txt", "CM 0.1 V"), ("high", "op_high.txt", "CM VDD - 0.1 V"))
SAVED_NAME = re.compile(r"^\s*@(m\.\S+?)\[id\]")
DEFAULT_EXEMPT = Path(__file__).resolve().parent / "op_exempt.toml"
ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by Magic", re.MULTILINE)
MOS_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)
LENGTH = re.compile(r"\bl\s*=\s*([0-9.eE+-]+)")
DRAWN_NAME = re.compile(r"^x\d+$")


class ReportError(Exception):
    pass


def read_show(text, source="show output"):
    """Columns of ngspice's show table: truncated device and model names with their values."""
    columns, block = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            block = None
            continue
        if words[0].endswith(":"):
            block = None
            continue
        if words[0] == "device":
            block = [{"device": name} for name in words[1:]]
            columns += block
            continue
        if block is None:
            raise ReportError(f"{source}, line {number}: a table row outside any device block: {line.strip()!r}")
        key, values = words[0], words[1:]
        if len(values) != len(block):
            raise ReportError(f"{source}, line {number}: {len(values)} values for {len(block)} devices")
        for column, value in zip(block, values):
            if key == "model":
                column["model"] = value
                continue
            try:
                column[key] = float(value)
            except ValueError:
                raise ReportError(f"{source}, line {number}: {key} of {column['device']} is {value!r}") from None
            if not math.isfinite(column[key]):
                raise ReportError(f"{source}, line {number}: {key} of {column['device']} is not finite")
    if not columns:
        raise ReportError(f"{source} lists no MOSFET")
    for column in columns:
        if missing := [key for key in ("model", *PARAMETERS) if key not in column]:
            raise ReportError(f"{source}: {column['device']} has no {', '.join(missing)}")
    return columns


def read_names(text):
    """Whole device names, from the [id] vectors that savecurrents adds to the plot."""
    return [match[1] for match in map(SAVED_NAME.match, text.splitlines()) if match]


def instance_path(name):
    """m.xdut.xcore.xmptail1.msky130_fd_pr__pfet_01v8_lvt becomes xdut.xcore.xmptail1."""
    inner = name[2:] if name.lower().startswith("m.") else name
    return (inner.rpartition(".")[0] or inner).lower()


def resolve(columns, names):
    """[(instance paths, values)] for each column. The model row of a kit device starts with its instance path
    and a colon. Where show has cut the path, the column stands for one of the whole names that share it."""
    devices = []
    for column in columns:
        model_path, colon, _ = column["model"].partition(":")
        if colon:
            candidates = (model_path.lower(),)
        else:
            cut = column["model"].lower()
            candidates = tuple(sorted({instance_path(name) for name in names if instance_path(name).startswith(cut)}))
            if not candidates:
                raise ReportError(f"device {column['device']} matches no whole name in the names file")
        devices.append((candidates, {key: column[key] for key in PARAMETERS}))
    for candidates, count in Counter(candidates for candidates, _ in devices).items():
        if count != len(candidates):
            raise ReportError(f"{count} devices in the table for the {len(candidates)} names {', '.join(candidates)}")
    return devices


def own_name(path):
    return path.rpartition(".")[2]


# extracted blocks

def mos_signatures(text, source):
    """Each MOSFET of a subcircuit text by its name, keyed by model, gate length, gate net and the unordered
    drain and source nets. Parallel fingers, and a device drawn as several fingers, share one key."""
    devices = {}
    for line in text.splitlines():
        match = MOS_LINE.match(line.strip())
        if not match:
            continue
        name, drain, gate, source_net, model, parameters = match.groups()
        length = LENGTH.search(parameters)
        if not length:
            raise ReportError(f"{source}: {name} has no gate length")
        key = (model.lower(), round(float(length[1]), 4), gate.lower(), frozenset((drain.lower(), source_net.lower())))
        devices[name.lower()] = key
    return devices


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return match[0] if match else None


def drawn_names(cells_text, schematic_folder):
    """For the block that the run simulates as extracted (Magic numbers its devices X0, X1 and so on), the
    schematic instances that each drawn device stands for; a drawn dummy stands for none."""
    blocks = EXTRACTED.findall(cells_text)
    if not blocks:
        return {}
    if len(blocks) > 1:
        raise ReportError(f"the run holds {len(blocks)} extracted blocks ({', '.join(blocks)}), whose drawn names clash")
    block = blocks[0]
    drawn_text = subcircuit(cells_text, block)
    schematic_path = Path(schematic_folder) / f"{block}.spice"
    try:
        schematic_text = subcircuit(schematic_path.read_text(), block)
    except OSError as error:
        raise ReportError(f"schematic of the extracted block {block}: {error}") from None
    if drawn_text is None or schematic_text is None:
        raise ReportError(f"subcircuit {block} is missing from the run's cells or from {schematic_path}")
    by_key = {}
    for name, key in mos_signatures(schematic_text, str(schematic_path)).items():
        by_key.setdefault(key, []).append(name)
    names = {}
    for name, key in mos_signatures(drawn_text, "the run's extracted cells").items():
        model, length, gate, ends = key
        if key in by_key:
            names[name] = tuple(sorted(by_key[key], key=natural))
        elif ends == {gate}:
            names[name] = ()
        else:
            raise ReportError(f"drawn device {name} of {block} ({model}, L {length}, gate {gate}, "
                              f"between {' and '.join(sorted(ends))}) matches no schematic device")
    return names


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def rename_drawn(devices, names):
    """Devices of the extracted block take the whole paths of the schematic instances they stand for."""
    if not names:
        return devices
    renamed = []
    for candidates, values in devices:
        own = own_name(candidates[0])
        if len(candidates) == 1 and DRAWN_NAME.match(own):
            if own not in names:
                raise ReportError(f"{candidates[0]} is not a device of the extracted block")
            parent = candidates[0].rpartition(".")[0]
            stands_for = names[own]
            candidates = tuple(f"{parent}.{name}" for name in stands_for) or (f"{candidates[0]} (dummy)",)
        renamed.append((candidates, values))
    return renamed


# exemptions

def load_exempt(path):
    """The exemption table: devices meant for triode, the N-tail clamp, the output devices beside each rail,
    and the branch currents to print. Every device is named by its whole instance path."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"exemption table {path}: {error}") from None
    unknown = set(table) - {"triode", "clamp", "rail", "currents"}
    if unknown:
        raise ReportError(f"exemption table {path}: unknown sections {', '.join(sorted(unknown))}")
    try:
        triode = {name.lower(): str(reason) for name, reason in table.get("triode", {}).items()}
        clamp = table["clamp"]
        clamp = {"devices": [name.lower() for name in clamp["devices"]], "shunt": clamp["shunt"].lower(),
                 "idle_below": float(clamp["idle_below_ua"]) * 1e-6}
        rail = {side: [name.lower() for name in table["rail"][side]] for side in ("low", "high")}
        currents = {group: re.compile(pattern, re.IGNORECASE) for group, pattern in table["currents"].items()}
    except (KeyError, TypeError, ValueError, AttributeError, re.error) as error:
        raise ReportError(f"exemption table {path}: {error!r}") from None
    if not currents:
        raise ReportError(f"exemption table {path} names no branch current")
    return {"triode": triode, "clamp": clamp, "rail": rail, "currents": currents}


def check_names(devices, exempt):
    """Every name in the table must be a device of the circuit, so that a renamed device is noticed."""
    known = {path for candidates, _ in devices for path in candidates}
    named = set(exempt["triode"]) | set(exempt["clamp"]["devices"]) | {exempt["clamp"]["shunt"]}
    named |= set(exempt["rail"]["low"]) | set(exempt["rail"]["high"])
    if stale := sorted(named - known):
        raise ReportError(f"the exemption table names {', '.join(stale)}, which the operating point does not hold")


def shunt_current(devices, exempt):
    found = [abs(values["id"]) for candidates, values in devices if candidates == (exempt["clamp"]["shunt"],)]
    if not found:
        raise ReportError(f"the clamp shunt {exempt['clamp']['shunt']} is not one whole column of the table")
    return sum(found)


def reason_for(path, side, exempt, clamp_idle):
    if path in exempt["triode"]:
        return "triode"
    if path in exempt["clamp"]["devices"] and clamp_idle:
        return "clamp idle"
    if path in exempt["rail"][side]:
        return "beside the rail"
    return ""


def summarise(devices, exempt, side, off_below=0.0):
    """Rows of the device table, the least margin of the devices that must saturate, and the branch currents."""
    check_names(devices, exempt)
    clamp_idle = shunt_current(devices, exempt) < exempt["clamp"]["idle_below"]
    rows = []
    for candidates, values in sorted(devices, key=lambda device: device[0]):
        reasons = {reason_for(path, side, exempt, clamp_idle) for path in candidates}
        groups = {tuple(bool(pattern.fullmatch(own_name(path))) for pattern in exempt["currents"].values())
                  for path in candidates}
        if len(reasons) != 1 or len(groups) != 1:
            raise ReportError(f"{', '.join(candidates)} cannot be told apart in the table and differ in exemption or group")
        reason, member = reasons.pop(), groups.pop()
        if not reason and abs(values["id"]) < off_below:
            reason = "off"
        label = candidates[0] if len(candidates) == 1 else f"{candidates[0]} (or {len(candidates) - 1} alike)"
        margin = abs(values["vds"]) - abs(values["vdsat"])
        rows.append((label, values["vds"], values["vdsat"], margin, abs(values["id"]), reason, member))
    saturating = [(row[3], row[0]) for row in rows if not row[5]]
    if not saturating:
        raise ReportError("every device is exempt from saturation")
    currents = {}
    for index, group in enumerate(exempt["currents"]):
        members = [row[4] for row in rows if row[6][index]]
        if not members:
            raise ReportError(f"no device belongs to the branch current {group}")
        currents[group] = sum(members)
    return rows, min(saturating), currents


def report(folder, exempt, off_below=0.0, schematic_folder=ROOT / "cells"):
    lines, names_file, least = [], folder / "op_names.txt", []
    names = read_names(names_file.read_text()) if names_file.exists() else []
    cells_file = folder / "cells.spice"
    drawn = drawn_names(cells_file.read_text(), schematic_folder) if cells_file.exists() else {}
    for side, file_name, label in SIDES:
        path = folder / file_name
        if not path.exists():
            raise ReportError(f"{path} is missing: run benches/op.sp in that folder first")
        devices = rename_drawn(resolve(read_show(path.read_text(), str(path)), names), drawn)
        rows, (margin, device), currents = summarise(devices, exempt, side, off_below)
        lines.append(f"Operating point at {label}")
        lines.append(f"{'device':<40} {'vds mV':>9} {'vdsat mV':>9} {'margin mV':>10} {'id uA':>10}")
        for name, vds, vdsat, row_margin, current, reason, _ in rows:
            note = f"  {reason}" if reason else ""
            lines.append(f"{name:<40} {vds * 1e3:9.1f} {vdsat * 1e3:9.1f} {row_margin * 1e3:10.1f} {current * 1e6:10.3f}{note}")
        lines.append(f"least margin at {label}: {margin * 1e3:.4g} mV, {device}")
        lines.append(f"sat_margin_{side}_mv = {margin * 1e3:.4g}")
        lines += [f"{group}_{side}_ua = {currents[group] * 1e6:.5g}" for group in currents]
        least.append(margin)
    lines.append(f"sat_margin_mv = {min(least) * 1e3:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder of op.sp (default: $SIGNOFF_DIR, else here)")
    parser.add_argument("--exempt", default=str(DEFAULT_EXEMPT), metavar="TOML",
                        help="exemption table (default: op_exempt.toml beside this script)")
    parser.add_argument("--off-below", type=float, default=0.0, metavar="UA",
                        help="devices carrying less than this many uA are off and need not saturate")
    arguments = parser.parse_args(argv)
    try:
        lines = report(Path(arguments.folder), load_exempt(arguments.exempt), arguments.off_below * 1e-6)
    except (ReportError, OSError) as error:
        print(f"op_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
