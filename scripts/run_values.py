"""Read what a sign-off run left behind: its configuration's rows, values.csv, report.json and run folders."""
import csv
import datetime
import hashlib
import json
import math
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("row", "where", "value", "unit", "netlist")


class RunError(Exception):
    """A file, column or figure that a script needs is missing or cannot be read."""


def load_config(path):
    """The configuration with the rows and corners of the files it includes, in the order signoff reads them."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    root = path.resolve().parent.parent
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path} cannot be read: {error}") from error
    rows, corners = [], []
    for name in [config["include"]] if "include" in config else []:
        included = root / name
        if not included.is_file():
            raise RunError(f"{included}, which {path.name} includes, is missing")
        locked = tomllib.loads(included.read_text())
        rows += locked.get("spec", [])
        corners += locked.get("corner", [])
    rows += config.get("spec", [])
    corners += config.get("corner", [])
    if not corners:
        raise RunError(f"{path} and its includes name no corner")
    return {"path": path, "name": path.stem, "config": config, "rows": rows,
            "corners": {corner["name"]: corner for corner in corners},
            "benches": {bench["name"]: bench for bench in config.get("bench", [])}}


def read_values(path):
    """Every line of a values.csv, each value a finite number; anything short, extra or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise RunError(f"{path}: the header is {header}, not {','.join(COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise RunError(f"{path} line {number}: {len(fields)} fields where {len(COLUMNS)} belong")
            row = dict(zip(COLUMNS, fields))
            try:
                value = float(row["value"])
            except ValueError:
                raise RunError(f"{path} line {number}: the value '{row['value']}' is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{path} line {number}: the value is {row['value']}")
            if not row["row"] or not row["where"]:
                raise RunError(f"{path} line {number}: the row or its place is empty")
            row["value"] = value
            rows.append(row)
    return rows


def parse_where(where, corners):
    """Split 'ss_cold cmgap=0 cmside=1, 3sigma of 30 samples' into its corner, parameters and remark."""
    head, _, remark = where.partition(",")
    words = head.split()
    if not words or words[0] not in corners:
        raise RunError(f"'{where}' does not start with a corner of the configuration")
    parameters = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise RunError(f"'{where}': '{word}' is not a parameter")
        parameters[key] = value
    return words[0], parameters, remark.strip()


def rows_with_figure(config, figure):
    """The configuration's rows on one figure; a figure that no row takes fails."""
    found = [row for row in config["rows"] if row.get("figure") == figure]
    if not found:
        raise RunError(f"{config['path']} has no row on the figure {figure}")
    return found


def values_of(rows, values, corners):
    """Lines of values.csv for some rows, each with its corner and parameters parsed."""
    names = {row["name"] for row in rows}
    picked = []
    for line in values:
        if line["row"] in names:
            corner, parameters, remark = parse_where(line["where"], corners)
            picked.append({**line, "corner": corner, "parameters": parameters, "remark": remark})
    return picked


def report_of(run_folder):
    path = Path(run_folder) / "report.json"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path} cannot be read: {error}") from error
    for key in ("verdict", "checks"):
        if key not in report:
            raise RunError(f"{path} has no '{key}'")
    return report


def file_date(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, tz=datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def tree_state(root):
    """Commit of a git tree and whether it has local changes; git is asked not to touch the index."""
    git = ["git", "--no-optional-locks", "-C", str(root)]
    commit = subprocess.run(git + ["rev-parse", "--short=12", "HEAD"], capture_output=True, text=True)
    if commit.returncode != 0:
        raise RunError(f"{root} is not a git tree: {commit.stderr.strip()}")
    status = subprocess.run(git + ["status", "--porcelain"], capture_output=True, text=True)
    if status.returncode != 0:
        raise RunError(f"git status failed in {root}: {status.stderr.strip()}")
    return commit.stdout.strip(), bool(status.stdout.strip())


def changed_inputs(report, root):
    """Input files recorded in report.json whose contents differ from the tree now, or are gone."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(str(Path(name.replace("benches/../", ""))))
    return sorted(set(changed))


def bench_runs(spec_folder, bench, corners):
    """Run folders of one bench, keyed by (corner, parameters); folder names are CORNER_key_value_..."""
    folder = Path(spec_folder) / bench
    runs = {}
    if not folder.is_dir():
        return runs
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner = next((name for name in sorted(corners, key=len, reverse=True)
                       if run.name == name or run.name.startswith(name + "_")), None)
        if corner is None:
            raise RunError(f"{run} does not start with a corner of the configuration")
        words = run.name[len(corner) + 1:].split("_") if run.name != corner else []
        if len(words) % 2:
            raise RunError(f"{run}: '{run.name}' is not CORNER followed by key and value pairs")
        runs[(corner, tuple(zip(words[0::2], words[1::2])))] = run
    return runs


class Run:
    """One configuration's `signoff run` folder, and the `signoff sim` folders of benches taken from elsewhere."""

    def __init__(self, folder, config, sims=()):
        self.folder = Path(folder)
        self.config = config
        name = config["name"]
        self.main = self.folder / name
        self.report = report_of(self.main)
        self.spec_run = "spec" not in self.report.get("not_run", [])
        self.values = read_values(self.main / "spec" / "values.csv") if self.spec_run else []
        self.root = self.folder.resolve().parent.parent
        config_name = config["path"].resolve().relative_to(config["path"].resolve().parent.parent)
        self.sources = {}
        for bench in sims:
            if bench not in config["benches"]:
                raise RunError(f"{config['path']} has no bench named {bench}")
            sim = self.folder / f"{name}.sim.{bench}"
            values = read_values(sim / "spec" / "values.csv")
            self.sources[bench] = {"command": f"signoff sim {config_name} {bench}",
                                   "date": file_date(sim / "spec" / "values.csv"),
                                   "spec": sim / "spec", "values": values, "judged": False}
        self.own = {"command": f"signoff run {config_name}", "date": file_date(self.main / "report.json"),
                    "spec": self.main / "spec", "values": self.values, "judged": self.spec_run}

    def source(self, bench):
        return self.sources.get(bench, self.own)

    def lines(self, row):
        """Lines of one row, from the run that its bench's figures are taken from."""
        source = self.source(row["figure"].split(".")[0])
        return [line for line in source["values"] if line["row"] == row["name"]], source

    def all_values(self):
        taken = {}
        for row in self.config["rows"]:
            lines, _ = self.lines(row)
            taken[row["name"]] = lines
        found = [line for lines in taken.values() for line in lines]
        if not found:
            raise RunError(f"{self.main} holds no value of any row")
        return found

    def commands(self):
        used = [self.own] + list(self.sources.values())
        return [f"`{source['command']}` of {source['date']}" for source in used]


def add_run_arguments(parser, taken):
    """The run folder and the --sim option that every script of the datasheet reads."""
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff"),
                        help="the folder that `signoff run` writes into (build/signoff)")
    parser.add_argument("--sim", action="append", default=[], metavar="BENCH",
                        help=f"take this bench's {taken} from its `signoff sim` folder beside the run")
