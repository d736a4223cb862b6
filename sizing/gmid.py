#!/usr/bin/env python3
"""gm/ID tables of the SKY130 core and lvt MOSFETs from ngspice DC sweeps."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "tt", 1.8, 27),
        Corner("ss_cold", "ss", 1.62, -40),
        Corner("ss_hot", "ss", 1.62, 125),
        Corner("ff_cold", "ff", 1.98, -40),
        Corner("ff_hot", "ff", 1.98, 125),
    )
}

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8")
LVT_LENGTHS = (0.35, 0.5, 1, 2, 4)
CORE_LENGTHS = (0.5, 1, 2, 4, 8)
WIDTH = 10.0
STEP = 0.01
SUMMARY_GM_ID = (8, 12, 16)

QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgso", "cgdo")
COLUMNS = ("vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vt", "vdsat", "L", "vds")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NGSPICE_PROBLEM = re.compile(
    r"error|could not find a valid modelname|no such vector|singular matrix|"
    r"timestep too small|not converge",
    re.IGNORECASE,
)


class GmidError(Exception):
    pass


def short_name(device):
    return device[len(KIT_PREFIX):] if device.startswith(KIT_PREFIX) else device


def kit_name(device):
    return KIT_PREFIX + short_name(device)


def default_lengths(device):
    return LVT_LENGTHS if short_name(device).endswith("_lvt") else CORE_LENGTHS


# Model library


def model_library():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


INCLUDE_LINE = re.compile(r'^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?', re.IGNORECASE)
LIB_LINE = re.compile(r'^\s*\.lib\s+"?([^"\s]+)"?(?:\s+(\S+))?', re.IGNORECASE)
ENDL_LINE = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
ENDS_LINE = re.compile(r"^\s*\.ends\b", re.IGNORECASE | re.MULTILINE)
INSTANCE_LINE = re.compile(
    r"^\s*(m\S*)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE
)


class ModelLibrary:
    """Finds kit subcircuits in the files that one .lib section pulls in."""

    def __init__(self, path):
        self.path = Path(path)
        self.texts = {}
        if not self.path.is_file():
            raise GmidError(
                f"model file {self.path} not found "
                f"(PDK_ROOT={os.environ.get('PDK_ROOT', '/opt/pdk')})"
            )

    def read(self, path, referrer):
        path = path.resolve()
        if path not in self.texts:
            if not path.is_file():
                raise GmidError(f"model file {path} not found (included from {referrer})")
            self.texts[path] = path.read_text(errors="replace")
        return self.texts[path]

    def section(self, path, name, referrer):
        lines = self.read(path, referrer).splitlines()
        inside = False
        body = []
        for line in lines:
            match = LIB_LINE.match(line)
            if not inside and match and match.group(2) is None and match.group(1).lower() == name.lower():
                inside = True
                continue
            if inside:
                if ENDL_LINE.match(line):
                    return body
                body.append(line)
        raise GmidError(f"model file {path} has no section {name}")

    def included(self, folder, lines, referrer):
        for line in lines:
            match = INCLUDE_LINE.match(line)
            if match:
                yield folder / match.group(1), None
                continue
            match = LIB_LINE.match(line)
            if match and match.group(2) is not None:
                yield folder / match.group(1), match.group(2)

    def find_device(self, device, process):
        """Return (internal MOSFET name, 'n' or 'p') of a kit subcircuit."""
        name = kit_name(device)
        header = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.IGNORECASE | re.MULTILINE)
        pending = [(self.path, self.section(self.path, process, self.path))]
        visited = set()

        while pending:
            path, lines = pending.pop(0)
            text = "\n".join(lines)
            match = header.search(text)
            if match:
                return self.mosfet_inside(name, text, match.end(), path)
            children = []
            for child, section in self.included(path.parent, lines, path):
                key = (child.resolve(), section)
                if key in visited:
                    continue
                visited.add(key)
                if section is None:
                    child_lines = self.read(child, path).splitlines()
                else:
                    child_lines = self.section(child, section, path)
                children.append((child.resolve(), child_lines))
            pending[:0] = children

        raise GmidError(
            f"device {short_name(device)} is not defined in {self.path} (section {process})"
        )

    def mosfet_inside(self, name, text, start, path):
        end = ENDS_LINE.search(text, start)
        body = text[start:end.start() if end else len(text)]
        instance = INSTANCE_LINE.search(body)
        if not instance:
            raise GmidError(f"subcircuit {name} in {path} contains no MOSFET")
        model = instance.group(2)
        kind = re.search(
            rf"^\s*\.model\s+{re.escape(model)}(?:\.\d+)?\s+([np])mos\b",
            text,
            re.IGNORECASE | re.MULTILINE,
        )
        if not kind:
            raise GmidError(f"model {model} of {name} not found in {path}")
        return instance.group(1).lower(), kind.group(1).lower()


# Sweep deck


@dataclass
class Run:
    device: str
    corner: Corner
    lengths: tuple
    vds: float
    step: float
    internal: str
    polarity: str
    library: Path

    @property
    def points(self):
        return round(self.corner.vdd / self.step)

    def vectors(self):
        names = []
        for index in range(len(self.lengths)):
            for quantity in QUANTITIES:
                names.append(f"@m.x{index + 1}.{self.internal}[{quantity}]")
        return names

    def deck(self):
        sign = -1 if self.polarity == "p" else 1
        area = 0.29 * WIDTH
        perimeter = 2 * (WIDTH + 0.29)
        lines = [
            f"* gm/ID sweep of {kit_name(self.device)} at {self.corner.name}",
            f".lib {self.library} {self.corner.process}",
            f".temp {self.corner.temp:g}",
            f"vd d 0 {sign * self.vds:.6g}",
            "vg g 0 0",
        ]
        for index, length in enumerate(self.lengths):
            lines.append(
                f"x{index + 1} d g 0 0 {kit_name(self.device)} w={WIDTH:g} l={length:g} nf=1 "
                f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"
            )
        vectors = " ".join(self.vectors())
        lines += [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {vectors}",
            f"dc vg 0 {sign * self.points * self.step:.6g} {sign * self.step:.6g}",
            f"wrdata sweep.dat {vectors}",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"


def run_ngspice(run, work, ngspice):
    folder = work / run.corner.name / short_name(run.device)

    # A sweep.dat left by an earlier run would be read as this one's
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.sp").write_text(run.deck())
    log = folder / "ngspice.log"

    try:
        with open(log, "w") as handle:
            result = subprocess.run(
                [ngspice, "-b", "sweep.sp"],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=handle,
                stderr=subprocess.STDOUT,
            )
    except OSError as error:
        raise GmidError(f"cannot run ngspice ({ngspice}): {error}") from None

    label = f"{short_name(run.device)} at {run.corner.name}"
    text = log.read_text(errors="replace")
    if "could not find a valid modelname" in text:
        lengths = ", ".join(f"{length:g}" for length in run.lengths)
        raise GmidError(
            f"ngspice found no model bin for {label} (W = {WIDTH:g} um, L = {lengths} um), log {log}"
        )
    problems = [line.strip() for line in text.splitlines() if NGSPICE_PROBLEM.search(line)]
    if result.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit status {result.returncode}"
        raise GmidError(f"ngspice failed for {label}: {reason}, log {log}")

    return read_sweep(folder / "sweep.dat", run)


def read_sweep(path, run):
    """Parse a wrdata file and check it against the sweep grid of the run."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"ngspice wrote no sweep data ({path})")
    lines = path.read_text(errors="replace").splitlines()
    expected = ["v-sweep"] + run.vectors()
    if not lines or lines[0].split() != expected:
        raise GmidError(f"{path} line 1: unexpected columns, wanted {' '.join(expected)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(expected):
            raise GmidError(f"{path} line {number}: {len(fields)} values, wanted {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError(f"{path} line {number}: cannot parse {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"{path} line {number}: value is not finite: {line.strip()!r}")
        rows.append(values)

    data = np.array(rows, dtype=float).reshape(-1, len(expected))
    grid = np.arange(run.points + 1) * run.step
    if len(data) != len(grid) or np.max(np.abs(np.abs(data[:, 0]) - grid)) > run.step / 100:
        raise GmidError(
            f"{path}: sweep has {len(data)} points, wanted {len(grid)} from 0 to {run.corner.vdd:g} V"
        )
    return data


# Table maths


def table_columns(vgs, raw, length, vds):
    """Turn raw BSIM4 outputs of one device (any sign) into table columns."""
    vgs = np.abs(np.asarray(vgs, dtype=float))
    value = {name: np.abs(np.asarray(raw[name], dtype=float)) for name in QUANTITIES}

    # The device's cgg leaves out the overlap capacitances, so we add cgso and cgdo
    gate = value["cgg"] + value["cgso"] + value["cgdo"]

    with np.errstate(divide="ignore", invalid="ignore"):
        columns = {
            "vgs": vgs,
            "id_per_w": value["id"] / WIDTH,
            "gm_id": value["gm"] / value["id"],
            "gm_gds": value["gm"] / value["gds"],
            "ft_hz": value["gm"] / (2 * math.pi * gate),
            "vt": value["vth"],
            "vdsat": value["vdsat"],
            "L": np.full_like(vgs, length),
            "vds": np.full_like(vgs, abs(vds)),
        }
    for name, column in columns.items():
        bad = ~np.isfinite(column)
        if bad.any():
            raise GmidError(
                f"{name} is not finite at L = {length:g} um, VGS = {vgs[bad][0]:.3f} V"
            )
    return columns


def sweep_tables(data, run):
    tables = []
    for index, length in enumerate(run.lengths):
        offset = 1 + index * len(QUANTITIES)
        raw = {name: data[:, offset + position] for position, name in enumerate(QUANTITIES)}
        tables.append(table_columns(data[:, 0], raw, length, run.vds))
    return tables


def write_table(path, tables):
    path.parent.mkdir(parents=True, exist_ok=True)
    formats = ["{:g}" if name in ("L", "vds") else "{:.6e}" for name in COLUMNS]
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for table in tables:
            for row in zip(*(table[name] for name in COLUMNS)):
                handle.write(",".join(form.format(value) for form, value in zip(formats, row)) + "\n")


def read_table(path):
    """Return {L: columns} from a table file."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no table {path}, run: python3 sizing/gmid.py build")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != list(COLUMNS):
        raise GmidError(f"{path} line 1: unexpected columns, wanted {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split(",")]
        except ValueError:
            raise GmidError(f"{path} line {number}: cannot parse {line!r}") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise GmidError(f"{path} line {number}: cannot parse {line!r}")
        rows.append(values)
    if not rows:
        raise GmidError(f"{path} holds no rows")
    data = np.array(rows)
    tables = {}
    for length in dict.fromkeys(data[:, COLUMNS.index("L")]):
        part = data[data[:, COLUMNS.index("L")] == length]
        tables[float(length)] = {name: part[:, position] for position, name in enumerate(COLUMNS)}
    return tables


def at_gm_id(table, target):
    """Interpolate a table at one gm/ID, or return None where it is never reached.

    The pfet_01v8 model has a hump in gm/ID near VT, so a target can be crossed
    more than once. We take the falling crossing at the highest VGS, from where the
    curve falls steadily into strong inversion, and report how many there were.
    """
    gm_id = table["gm_id"]
    falling = []
    for index in range(len(gm_id) - 1):
        high, low = gm_id[index], gm_id[index + 1]
        if high == low or not high >= target >= low:
            continue
        # An exact hit on a grid point is already counted with the interval before it
        if index and high == target and gm_id[index - 1] > target:
            continue
        falling.append(index)
    if not falling:
        return None

    index = falling[-1]
    high, low = gm_id[index], gm_id[index + 1]
    fraction = (high - target) / (high - low)
    point = {}
    for name, column in table.items():
        first, second = column[index], column[index + 1]
        if name == "id_per_w":
            point[name] = math.exp(math.log(first) + fraction * (math.log(second) - math.log(first)))
        else:
            point[name] = first + fraction * (second - first)
    point["gm_id"] = float(target)
    point["crossings"] = len(falling)
    return point


def pick_length(tables, length, path):
    for candidate in tables:
        if abs(candidate - length) <= 1e-6 * max(1.0, length):
            return tables[candidate]
    lengths = ", ".join(f"{candidate:g}" for candidate in tables)
    raise GmidError(f"{path} has no L = {length:g} um (built: {lengths})")


# Summary


def device_order(name):
    return (DEVICES.index(name) if name in DEVICES else len(DEVICES), name)


def write_summary(folder):
    head = f"{'device':<16}{'corner':<9}{'L/um':>6}{'VDS/V':>7}{'VT/V':>8}"
    for target in SUMMARY_GM_ID:
        head += f"{f'id/W@{target}':>12}{f'gm/gds@{target}':>12}"
    lines = [
        f"gm/ID tables: W = {WIDTH:g} um, VSB = 0, pfet values as magnitudes, id/W in A/um",
        "",
        head,
    ]

    found = {}
    for path in folder.glob("*/*.csv"):
        found.setdefault(path.stem, {})[path.parent.name] = path
    for device in sorted(found, key=device_order):
        corners = sorted(found[device], key=lambda name: list(CORNERS).index(name) if name in CORNERS else len(CORNERS))
        for corner in corners:
            for length, table in read_table(found[device][corner]).items():
                line = f"{device:<16}{corner:<9}{length:>6g}{table['vds'][0]:>7.3g}{table['vt'][0]:>8.4f}"
                for target in SUMMARY_GM_ID:
                    point = at_gm_id(table, target)
                    if point is None:
                        line += f"{'-':>12}{'-':>12}"
                    else:
                        mark = "*" if point["crossings"] > 1 else " "
                        line += f"{point['id_per_w']:>11.3e}{mark}{point['gm_gds']:>12.1f}"
                lines.append(line)
    lines += [
        "",
        "- gm/ID is not reached at this L",
        "* gm/ID is reached more than once, the highest VGS is used",
    ]
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")


# Commands


def replace_folder(staging, out):
    if out.exists():
        old = out.with_name(f".{out.name}-old-{os.getpid()}")
        out.rename(old)
        staging.rename(out)
        shutil.rmtree(old)
    else:
        staging.rename(out)


def build(arguments):
    corner_names = list(dict.fromkeys(arguments.corner or CORNERS))
    for name in corner_names:
        if name not in CORNERS:
            raise GmidError(f"unknown corner {name}, use one of: {', '.join(CORNERS)}")
    devices = list(dict.fromkeys(short_name(device) for device in (arguments.device or DEVICES)))
    if arguments.jobs < 1:
        raise GmidError("--jobs must be at least 1")
    if not 0 < arguments.step <= 0.1:
        raise GmidError("--step must be above 0 and at most 0.1 V")
    if arguments.lengths and (min(arguments.lengths) <= 0 or len(set(arguments.lengths)) < len(arguments.lengths)):
        raise GmidError("--lengths must be distinct and above 0")

    # Check every device in every process section before any simulation
    library = ModelLibrary(model_library())
    runs = []
    found = {}
    for device in devices:
        lengths = tuple(arguments.lengths or default_lengths(device))
        for name in corner_names:
            corner = CORNERS[name]
            key = (device, corner.process)
            if key not in found:
                found[key] = library.find_device(device, corner.process)
            internal, polarity = found[key]
            vds = arguments.vds if arguments.vds is not None else corner.vdd / 2
            if not 0 < vds <= corner.vdd:
                raise GmidError(f"VDS = {vds:g} V is outside 0 to {corner.vdd:g} V at {name}")
            runs.append(Run(device, corner, lengths, vds, arguments.step, internal, polarity, library.path))

    out = Path(arguments.out).resolve()
    work = Path(arguments.work).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{out.name}-", dir=out.parent))
    staging.chmod(0o755)
    start = time.monotonic()
    try:
        failures = []
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {
                pool.submit(run_ngspice, run, work, arguments.ngspice): (position, run)
                for position, run in enumerate(runs)
            }
            for future in concurrent.futures.as_completed(futures):
                position, run = futures[future]
                if future.cancelled():
                    continue
                try:
                    data = future.result()
                    tables = sweep_tables(data, run)
                except GmidError as error:
                    failures.append((position, str(error)))
                    for other in futures:
                        other.cancel()
                    continue
                write_table(staging / run.corner.name / f"{run.device}.csv", tables)
                print(f"{run.corner.name} {run.device} done, {time.monotonic() - start:.0f} s", flush=True)
        if failures:
            failures.sort()
            message = failures[0][1]
            if len(failures) > 1:
                message += f" (and {len(failures) - 1} more runs failed)"
            raise GmidError(message)

        # Keep the tables of earlier builds that this one did not redo
        if out.is_dir():
            for path in out.glob("*/*.csv"):
                target = staging / path.parent.name / path.name
                if not target.exists():
                    target.parent.mkdir(parents=True, exist_ok=True)
                    shutil.copy2(path, target)
        write_summary(staging)
        replace_folder(staging, out)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise
    print(f"{len(runs)} sweeps in {time.monotonic() - start:.0f} s, tables in {out}")


def lookup(arguments):
    if arguments.corner not in CORNERS:
        raise GmidError(f"unknown corner {arguments.corner}, use one of: {', '.join(CORNERS)}")
    device = short_name(arguments.device)
    path = Path(arguments.tables) / arguments.corner / f"{device}.csv"
    table = pick_length(read_table(path), arguments.length, path)
    point = at_gm_id(table, arguments.gm_id)
    if point is None:
        raise GmidError(
            f"gm/ID = {arguments.gm_id:g} is not reached by {device} at {arguments.corner}, "
            f"L = {arguments.length:g} um (table spans {table['gm_id'][-1]:.2f} to {table['gm_id'].max():.2f})"
        )
    print(f"{device} {arguments.corner} L = {arguments.length:g} um gm/ID = {arguments.gm_id:g} 1/V")
    print(f"id_per_w = {point['id_per_w']:.4e} A/um")
    print(f"vgs = {point['vgs']:.4f} V")
    print(f"vdsat = {point['vdsat']:.4f} V")
    print(f"gm_gds = {point['gm_gds']:.2f}")
    print(f"ft_hz = {point['ft_hz']:.4e} Hz")
    print(f"vt = {point['vt']:.4f} V")
    if point["crossings"] > 1:
        print(f"note: gm/ID = {arguments.gm_id:g} is reached {point['crossings']} times, "
              "this is the one at the highest VGS")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="gmid.py", description="gm/ID tables for SKY130 MOSFETs")
    commands = parser.add_subparsers(dest="command", required=True)

    builder = commands.add_parser("build", help="run the sweeps and write the tables")
    builder.add_argument("--corner", nargs="+", action="extend", help=f"of {', '.join(CORNERS)}")
    builder.add_argument("--device", nargs="+", action="extend", help=f"default {' '.join(DEVICES)}")
    builder.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    builder.add_argument("--lengths", type=float, nargs="+", help="L in um for every device")
    builder.add_argument("--vds", type=float, help="|VDS| in V, default VDD/2 of each corner")
    builder.add_argument("--step", type=float, default=STEP, help="VGS step in V")
    builder.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    builder.add_argument("--work", default=str(ROOT / "build" / "sizing"))
    builder.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))

    finder = commands.add_parser("lookup", help="interpolate a built table at one gm/ID")
    finder.add_argument("device")
    finder.add_argument("corner")
    finder.add_argument("length", type=float, help="L in um")
    finder.add_argument("gm_id", type=float, help="gm/ID in 1/V")
    finder.add_argument("--tables", default=str(ROOT / "build" / "gmid"))

    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.command == "build":
            build(arguments)
        else:
            lookup(arguments)
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
