#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from a sign-off run."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_plots  # noqa: E402
import error_budget  # noqa: E402
from results_table import limit_text, pick_worst  # noqa: E402
from run_values import Run, RunError, add_run_arguments, changed_inputs, load_config, tree_state  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STATUS = {"pass": "met", "fail": "missed", "error": "no value"}
CHECKED = {"pass": "passed", "fail": "failed", "error": "could not run", "n/a": "had nothing to judge"}

PORTS = [
    ("INP", "input", "Non-inverting input, from VSS to VDD"),
    ("SENSE", "input", "Feedback sense, tied to OUT by the user"),
    ("OUT", "output", "Drives the 2 pF sampling capacitor, and 20 kOhm or more to mid-supply"),
    ("IBIAS", "input", "Exactly 5 uA bias current, sunk into the IP"),
    ("VDD", "supply", "1.62 V to 1.98 V"),
    ("VSS", "supply", "Ground"),
    ("GAIN2", "input", "Static select, low for unity gain and high for a gain of two around REF"),
    ("REF", "input", "Reference of the gain-of-two divider, at VDD/2 in every testbench"),
]

CONDITIONS = [
    ("Supply voltage VDD", "1.62", "1.8", "1.98", "V"),
    ("Temperature", "-40", "27", "125", "C"),
    ("Bias current into IBIAS", "5", "5", "5", "uA"),
    ("Input common mode", "0", "", "VDD", "V"),
    ("Load capacitance at OUT", "", "2", "", "pF"),
    ("Resistive load to mid-supply, where a row names it", "20", "", "", "kOhm"),
]


# figures from hand runs of copies of the iq, psrr and track decks, not from the sign-off run
CONDITION_NOTE = (
    "The iq, psrr and track benches each run at one condition. The iq row is taken with INP at VDD/2. The "
    "supply current is higher where the pairs hand over, and at tt it rises above CM 1.1 V and peaks at "
    "215.8 uA at CM 1.5 V. The psrr row is taken at CM VDD/2. PSRR at 10 kHz fails the stretch row's 55 dB "
    "near the top of the input range at 125 C. At ff it fails from CM VDD - 0.15 V up to VDD - 0.05 V, the "
    "highest CM run, with 46.4 dB at CM VDD - 0.1 V at ff_hot, and at ss it fails at CM VDD - 0.05 V, with "
    "53.0 dB at ss_hot. It is met at every other corner and CM that was run. The track rows ramp the triangle from 0.1 V to VDD - 0.1 V in "
    "50 us and back in 50 us. Their error grows with the slope, to 1.54 mV at tt with 20 us ramps. These "
    "figures come from hand runs of copies of the three decks on the tree of commit 85bf7a0 (Bench runs, "
    "section Conditions of the results).")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def netlist_of(config, row):
    """What a row simulates, from the configuration: the model bench, or the cells drawn and the rest."""
    name = row["figure"].split(".")[0]
    if name not in config["benches"] and name not in config["config"].get("library", {}).get("cells", []):
        return f"no bench {name} in the configuration yet"
    bench = config["benches"].get(name, {})
    if "command" in bench:
        return "Verilog-A model against the transistors"
    library = config["config"].get("library", {})
    cells = library.get("cells", [])
    drawn = [cell["name"] for cell in config["config"].get("cell", []) if cell.get("layout")]
    if library.get("layout"):
        return f"{', '.join(cells)} extracted alone"
    if drawn:
        return f"{', '.join(drawn)} extracted, other blocks schematic"
    return "schematic"


def row_status(run, row, source):
    if row.get("stretch"):
        return "stretch, gates nothing"
    if not source["judged"]:
        return "from signoff sim, not judged" if source is not run.own else "spec not run"
    items = {item["name"]: item for item in run.report["checks"].get("spec", {}).get("items", [])}
    item = items.get(row["name"])
    if item is None:
        return "not in the run"
    status = STATUS.get(item["status"], item["status"])
    return f"{status}, pending" if item.get("pending") else status


def results_rows(run):
    config = run.config
    rows = []
    for row in config["rows"]:
        lines, source = run.lines(row)
        limit = limit_text(row) or "none"
        if row.get("stretch"):
            limit += ", stretch" if limit != "none" else ", recorded only"
        if lines:
            pick = pick_worst(lines, row)
            worst, where = f"{float(pick['value']):.4g}", pick["where"]
        else:
            worst, where = "missing", ""
        rows.append([row["name"], row.get("about", row["figure"]), limit, worst, row.get("unit", ""), where,
                     netlist_of(config, row), row_status(run, row, source), source["command"]])
    return rows


def run_sentence(run):
    report = run.report
    text = f"`{run.own['command']}` (report.json of {run.own['date']}, verdict {report['verdict']}"
    if report.get("not_run"):
        text += f", which left out {', '.join(report['not_run'])}"
    return text + ")"


def header(runs, sims, tree):
    commit, dirty = tree
    lines = ["# kelrail datasheet", ""]
    text = (f"This page is generated by scripts/datasheet.py (`make datasheet`) from "
            f"{' and '.join(run_sentence(run) for run in runs)}. When it was generated, the tree of that "
            f"run folder was at commit {commit}{' with local changes' if dirty else ''}.")
    for run in runs:
        changed = changed_inputs(run.report, run.root)
        if changed:
            text += (f" Of the inputs that `{run.own['command']}` recorded, {len(changed)} differ from that tree "
                     f"now ({', '.join(changed)}).")
    if sims:
        used = list(runs[0].sources.values())
        text += (" The figures and waveforms of the benches " + ", ".join(sims) + " come from "
                 + ", ".join(f"`{source['command']}` of {source['date']}" for source in used)
                 + ", in place of the sign-off run.")
    lines += [text + " Change the script, not this page.", ""]
    return lines


def describe():
    return [
        "kelrail is a rail-to-rail-input buffer amplifier for SKY130 sensor chips. Its input common mode may sit "
        "anywhere from VSS to VDD, and it drives a 2 pF sampling capacitor with a unity-gain frequency of 5 MHz or "
        "more. Complementary lvt input pairs feed a folded-cascode summing stage and a class-AB output stage with "
        "Miller compensation. A square-root translinear loop sets the two tail currents, so the total input gm "
        "stays flat while the pairs hand over. The user ties SENSE to OUT. With GAIN2 low the buffer follows INP "
        "at unity gain, and with GAIN2 high it amplifies INP - REF by two about REF through a res_high_po divider.",
        "",
    ]


def conditions(config):
    lines = ["## Operating conditions", "",
             table(["Condition", "Min", "Typ", "Max", "Unit"], CONDITIONS), "",
             "Every row was run with exactly 5 uA into IBIAS. With 10% less (4.5 uA) gm_flat fails at ff, -40 C "
             "and 1.62 V, where it reads 17.5%. With 20% less (4 uA) gm_flat also fails at ff_cold and at ff, 125 C "
             "and 1.62 V, and the ugf row fails near CM VDD - 0.1 V at every 125 C corner, down to 4.24 MHz. "
             "Until runs of every row show a wider range, the bias current must be held at 5 uA. These figures "
             "come from hand runs of the gm and loop benches with IBIAS changed, on the tree of commit 85bf7a0 "
             "(Bench runs, section Conditions of the results).", "",
             "Every row is judged at the corners below. Rows that name a supply (for example vdd=1.62) run at "
             "that supply with the corner's process and temperature.", ""]
    corners = [(name, corner.get("process", ""), corner.get("vdd", ""), corner.get("temp", ""),
                corner.get("res", "typical")) for name, corner in config["corners"].items()]
    lines += [table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"], corners), ""]
    return lines


def results(runs):
    lines = ["## Results", "",
             "Each row gives its worst figure over the corners and conditions that it names. The netlist column "
             "says what was simulated, and the status is the one that signoff gave the row. A row that the run "
             "did not measure is printed as missing.", ""]
    rows = []
    for run in runs:
        rows += results_rows(run)
    columns = ["Row", "About", "Limit", "Worst", "Unit", "Where", "Netlist", "Status", "Run"]
    if len({row[-1] for row in rows}) == 1:
        lines[-2] += f" Every figure comes from `{rows[0][-1]}`."
        columns, rows = columns[:-1], [row[:-1] for row in rows]
    lines += [table(columns, rows), "", CONDITION_NOTE, ""]
    return lines


def budget_section(run):
    lines = ["## Error budget", ""]
    try:
        result = error_budget.budget(run.config, run.all_values())
    except RunError as error:
        lines += [f"The budget could not be computed from this run, because {error}.", ""]
        return lines, str(error)
    ratios = [ratio for values in result["ratios"].values() for ratio in values]
    low, high = min(ratios), max(ratios)
    lines += [
        f"The budget gives the error at the 2 pF sampling capacitor for a 1 V step (0.3 V to 1.3 V) of the "
        f"unity-gain buffer. Its worst corner is {result['worst']}. Offset and noise are random, so they are "
        f"combined in quadrature, with the noise taken at three times its rms value to match the offset's 3 sigma. "
        f"Gain error, settling and supply ripple are systematic and are added. The total is the systematic sum "
        f"plus the random one.", "",
        error_budget.markdown(result, run.config), "",
        "The noise term is an estimate from .noise, because ngspice has no periodic noise analysis and its devices "
        "are silent in transient. It integrates the buffer's output noise from 1 Hz to 1 GHz and adds the kT/C "
        "of the 2 pF sample at the corner's temperature. The run checks that the kit's res_high_po makes "
        f"noise there. A lone res_high_po_0p35 gave {low:.3f} to {high:.3f} times 4kTR over the corners. The "
        "settling term is taken at 1.62 V, and the other terms at each corner's own supply. The ripple term "
        "assumes 20 mV at 10 kHz on VDD and takes the PSRR at CM VDD/2. Near CM VDD - 0.1 V at ff_hot, where the "
        "PSRR is lower (see the note under the results), the term is 96 uV, about six times larger, which adds "
        "under 0.1 mV to the total.", ""]
    return lines, None


def plots_section(run, doc, netlist, input_core):
    lines = ["## Plots", ""]
    problems = []
    captions = {
        "datasheet_gm.png": ("Input gm", "Total input gm of the core, loaded by the summing stage, against the "
                             "input common mode at each corner. The legend gives each curve's worst deviation from "
                             "its mean, which gm_flat limits to 15%."),
        "datasheet_loop.png": ("Loop gain and phase", "Loop gain and phase of the unity-gain buffer at CM 0.1 V, "
                               "VDD/2 and VDD - 0.1 V, with 2 pF and 20 kOhm. The typical corner is drawn solid, "
                               "and the corner of the lowest phase margin dashed."),
        "datasheet_step.png": ("Step response", "The settle row's step at 1.62 V, and below it the distance of OUT "
                               "from its final value after each edge. The dotted line is 0.1% of the step."),
        "datasheet_startup.png": ("Start-up", "VDD and IBIAS ramp from zero in 10 us with the input at each CM. "
                                  "The corner drawn is the one of the slowest start-up in the run."),
    }
    for name, what, missing, error in datasheet_plots.draw_all(run, doc, netlist):
        title, caption = captions[name]
        lines += [f"### {title}", ""]
        if error:
            lines += [f"This plot ({what}) is not drawn, because {error}.", ""]
            problems.append(f"{name}: {error}")
            continue
        command = run.source(name_bench(name))["command"]
        lines += [f"![{title}]({name})", "", f"{caption} It shows {what}, from `{command}`."]
        if missing:
            lines[-1] += f" These runs left no waveform: {', '.join(missing)}."
            problems.append(f"{name}: no waveform from {', '.join(missing)}")
        lines.append("")
    lines += ["### Input core layout", "", "![Input core layout](input_core_layout.png)", ""]
    text = ("The input core (both pairs and the square-root loop) is drawn in common centroid by layout/input_core.py, "
            "and the picture is drawn from its GDS by `make layout-plot`.")
    if input_core is not None:
        area = input_core.report.get("figures", {}).get("input_core.area_um2")
        checks = input_core.report["checks"]
        outcome = {}
        for check, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "extraction")):
            if check in checks:
                outcome.setdefault(CHECKED.get(checks[check]["status"], checks[check]["status"]), []).append(label)
        text += f" In `{input_core.own['command']}` of {input_core.own['date']}"
        text += f" the core measured {area:.0f} um²" if area else ""
        if outcome:
            text += (" and" if area else "") + " " + ", ".join(
                f"{spoken(labels)} {status}" for status, labels in outcome.items()) + "."
        else:
            text += ", and no layout check was run."
    lines += [text, ""]
    return lines, problems


def spoken(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def name_bench(name):
    return {"datasheet_gm.png": "gm_sweep", "datasheet_loop.png": "ac_loop", "datasheet_step.png": "step",
            "datasheet_startup.png": "startup"}[name]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_run_arguments(parser, "figures and waveforms")
    parser.add_argument("--config", action="append", default=None,
                        help="configurations whose rows go in the table (default: kelrail and input_core)")
    parser.add_argument("-o", "--output", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args()
    configs = arguments.config or [str(ROOT / "signoff" / "kelrail.toml"), str(ROOT / "signoff" / "input_core.toml")]
    output = Path(arguments.output)

    try:
        loaded = [load_config(path) for path in configs]
        runs = [Run(arguments.run, config, arguments.sim if index == 0 else ()) for index, config in enumerate(loaded)]
        tree = tree_state(runs[0].root)
        kelrail = runs[0]
        input_core = next((run for run in runs if run.config["name"] == "input_core"), None)
        netlist = netlist_of(kelrail.config, {"figure": "step.settle_us"})
        lines = header(runs, arguments.sim, tree) + describe()
        lines += ["## Ports", "", table(["Port", "Direction", "Function"], PORTS), ""]
        lines += conditions(kelrail.config)
        lines += results(runs)
        budget_lines, budget_problem = budget_section(kelrail)
        lines += budget_lines
        plot_lines, plot_problems = plots_section(kelrail, output.parent, netlist, input_core)
        lines += plot_lines
    except RunError as error:
        sys.exit(f"datasheet: {error}")

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {output}")
    problems = ([f"error budget: {budget_problem}"] if budget_problem else []) + plot_problems
    if problems:
        print("datasheet: the page is incomplete, because the run lacks what follows", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
