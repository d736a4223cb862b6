#!/usr/bin/env python3
"""Offset weight of each device group: the change of OUT - INP for a 1 mV step in series with one gate."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT_LIB = re.compile(r"(?im)^\.lib\s.*sky130\.lib\.spice.*\n")
FIGURE = re.compile(r"(?m)^vos_mv = (\S+)\s*$")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b")
STEP_MV = 1.0


class GroupError(Exception):
    pass


def parse_pair(text):
    """cells/input_core.spice:xmn1, or LABEL=cells/input_core.spice:xmn1."""
    label, _, rest = text.rpartition("=")
    cell_file, colon, instance = rest.rpartition(":")
    if not colon or not cell_file or not instance:
        raise GroupError(f"{text!r} is not CELL_FILE:INSTANCE")
    return label or instance, cell_file, instance


def patch_gate(text, instance, step_mv=STEP_MV):
    """The netlist with a DC source in series with the gate (second node) of one instance."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise GroupError(f"instance {instance} appears {len(found)} times, not once")
    index = found[0]
    words = lines[index].split()
    if len(words) < 4 or "=" in words[2]:
        raise GroupError(f"instance {instance} has no gate on its first line: {lines[index].strip()!r}")
    gate, shifted = words[2], f"{words[2]}_{instance}_step"
    words[2] = shifted
    lines[index] = " ".join(words)
    lines.insert(index + 1, f"v{instance}_step {shifted} {gate} dc {step_mv}m")
    return "\n".join(lines)


def run_offset(folder, deck, cells, keep_kit, cmside, cmgap, patched=None):
    """Copy the cells (with any patched file) and the offset deck into folder, run it, and return vos in mV."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(cells, folder / "cells")
    for name, text in (patched or {}).items():
        (folder / "cells" / name).write_text(text)
    (folder / "benches").mkdir()
    text = deck.read_text()
    if not keep_kit:
        text = KIT_LIB.sub("", text)
    text = re.sub(r"(?im)^\.end\s*$", f".param cmside={cmside} cmgap={cmgap}\n.end", text)
    (folder / "benches" / deck.name).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder / "benches", capture_output=True, text=True)
    log = folder / "benches" / "run.log"
    log.write_text(done.stdout + done.stderr)
    values = FIGURE.findall(done.stdout)
    if done.returncode or ERROR.search(done.stdout + done.stderr) or len(values) != 1:
        raise GroupError(f"the offset deck gave no single vos_mv; see {log}")
    try:
        return float(values[0])
    except ValueError:
        raise GroupError(f"vos_mv is {values[0]!r}; see {log}") from None


def weights(pairs, root, folder, keep_kit=True, cmside=0, cmgap=0.1):
    cells, deck = root / "cells", root / "benches" / "offset.sp"
    for path in (cells, deck):
        if not path.exists():
            raise GroupError(f"{path} is missing")
    groups = [parse_pair(pair) for pair in pairs]
    for _, cell_file, _ in groups:
        if not (root / cell_file).is_file() or (root / cell_file).parent.resolve() != cells.resolve():
            raise GroupError(f"{cell_file} is not a file in {cells}")

    base = run_offset(folder / "base", deck, cells, keep_kit, cmside, cmgap)
    rows = []
    for number, (label, cell_file, instance) in enumerate(groups, 1):
        patched = {Path(cell_file).name: patch_gate((root / cell_file).read_text(), instance)}
        vos = run_offset(folder / f"group{number}", deck, cells, keep_kit, cmside, cmgap, patched)
        rows.append((label, cell_file, instance, vos, (vos - base) / STEP_MV))
    return base, rows


def table(base, rows):
    lines = [f"Offset at the operating point without mismatch: {base:.4f} mV", "",
             "| Group | Cell | Instance | vos (mV) | Weight (mV/mV) |", "|---|---|---|---|---|"]
    lines += [f"| {label} | {cell} | {instance} | {vos:.4f} | {weight:+.4f} |" for label, cell, instance, vos, weight in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", metavar="[LABEL=]CELL_FILE:INSTANCE")
    parser.add_argument("--root", default=".", help="project root holding cells/ and benches/offset.sp")
    parser.add_argument("--folder", default="build/offset_groups", help="run folder, emptied per run")
    parser.add_argument("--cmside", type=float, default=0)
    parser.add_argument("--cmgap", type=float, default=0.1)
    parser.add_argument("--no-kit", action="store_true", help="drop the kit .lib line (behavioural cells only)")
    arguments = parser.parse_args(argv)
    try:
        base, rows = weights(arguments.pairs, Path(arguments.root), Path(arguments.folder), not arguments.no_kit,
                             arguments.cmside, arguments.cmgap)
    except (GroupError, OSError) as error:
        print(f"offset_groups: {error}", file=sys.stderr)
        return 1
    print(table(base, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
