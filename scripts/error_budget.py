#!/usr/bin/env python3
"""Error budget of a 1 V step at the 2 pF sampling capacitor, from the figures of a sign-off run."""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_values import Run, RunError, add_run_arguments, load_config, rows_with_figure, values_of  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
SAMPLE_FARAD = 2e-12
STEP_VOLT = 1.0
# the same 20 mV of 10 kHz ripple that the VREF ripple row puts on VDD
RIPPLE_VOLT = 0.02
# noise enters as three times its rms value, to match the offset's 3 sigma
NOISE_SIGMAS = 3

TERMS = [
    # name, kind, figure
    ("offset", "random", "offset.vos_mv"),
    ("gain error", "systematic", "ac_open.gain_db"),
    ("settling", "systematic", "step.err_1us_mv"),
    ("noise", "random", "noise.noise_uv"),
    ("supply ripple", "systematic", "psrr.psrr_db"),
]
RESISTOR_FIGURE = "noise.res_noise_ratio"


def where_text(parameters):
    return " ".join(f"{key}={value}" for key, value in parameters.items())


def corner_lines(config, values, figure):
    """Lines of values.csv on one figure, grouped by corner; a corner without one fails."""
    lines = values_of(rows_with_figure(config, figure), values, config["corners"])
    grouped = {}
    for line in lines:
        grouped.setdefault(line["corner"], []).append(line)
    missing = [corner for corner in config["corners"] if corner not in grouped]
    if missing:
        raise RunError(f"no {figure} at {', '.join(missing)} in the run")
    return grouped


def offset_term(lines, corner):
    line = max(lines, key=lambda line: abs(line["value"]))
    return 1e3 * abs(line["value"]), f"{line['row']} {where_text(line['parameters'])}".strip()


def gain_term(lines, corner):
    line = min(lines, key=lambda line: line["value"])
    gain = 10 ** (line["value"] / 20)
    return 1e6 * STEP_VOLT / (1 + gain), f"{line['value']:.1f} dB at {where_text(line['parameters'])}".strip()


def settling_term(lines, corner):
    line = max(lines, key=lambda line: line["value"])
    return 1e3 * line["value"], where_text(line["parameters"])


def noise_term(lines, corner, temperature):
    if len(lines) != 1:
        raise RunError(f"{len(lines)} values of the buffer's noise at {corner}, where one belongs")
    buffer = lines[0]["value"]
    sampled = 1e6 * math.sqrt(BOLTZMANN * (temperature + 273.15) / SAMPLE_FARAD)
    total = math.hypot(buffer, sampled)
    return NOISE_SIGMAS * total, f"{buffer:.0f} uV from .noise and {sampled:.1f} uV of kT/C at {temperature:g} C"


def ripple_term(lines, corner):
    line = min(lines, key=lambda line: line["value"])
    return 1e6 * RIPPLE_VOLT * 10 ** (-line["value"] / 20), f"PSRR {line['value']:.1f} dB"


def resistor_check(config, values):
    """The noise figures count only if the kit's poly resistor makes its 4kTR in that run, at every corner."""
    rows = rows_with_figure(config, RESISTOR_FIGURE)
    grouped = corner_lines(config, values, RESISTOR_FIGURE)
    low = max(row.get("min", -math.inf) for row in rows)
    high = min(row.get("max", math.inf) for row in rows)
    ratios = {}
    for corner, lines in grouped.items():
        for line in lines:
            if not low <= line["value"] <= high:
                raise RunError(f"the lone res_high_po gives {line['value']:g} of 4kTR at {corner}, outside "
                               f"{low:g} to {high:g}, so the run's noise figures cannot be trusted")
        ratios[corner] = [line["value"] for line in lines]
    return ratios


def budget(config, values):
    """Each term at each corner in uV, the totals, and the corner whose total is largest."""
    ratios = resistor_check(config, values)
    grouped = {name: corner_lines(config, values, figure) for name, _, figure in TERMS}
    corners = {}
    for corner, settings in config["corners"].items():
        terms = {
            "offset": offset_term(grouped["offset"][corner], corner),
            "gain error": gain_term(grouped["gain error"][corner], corner),
            "settling": settling_term(grouped["settling"][corner], corner),
            "noise": noise_term(grouped["noise"][corner], corner, settings["temp"]),
            "supply ripple": ripple_term(grouped["supply ripple"][corner], corner),
        }
        systematic = sum(terms[name][0] for name, kind, _ in TERMS if kind == "systematic")
        random = math.sqrt(sum(terms[name][0] ** 2 for name, kind, _ in TERMS if kind == "random"))
        corners[corner] = {"terms": terms, "systematic": systematic, "random": random, "total": systematic + random}
    worst = max(corners, key=lambda corner: corners[corner]["total"])
    return {"corners": corners, "worst": worst, "ratios": ratios}


def microvolts(value):
    if value >= 1000:
        return f"{value / 1000:.3g} mV"
    return f"{value:.3g} uV"


HOW = {
    "offset": "largest mean ± 3 sigma in magnitude, over every CM of the offset rows",
    "gain error": "1 V / (1 + A) at the CM of the lowest open-loop gain (2 pF alone)",
    "settling": "distance from the final value 1 us after the slower edge, at 1.62 V",
    "noise": "3 × sqrt(buffer noise² + kT/C), an estimate from .noise",
    "supply ripple": "20 mV at 10 kHz on VDD through the PSRR at CM VDD/2",
}


def markdown(result, config):
    worst = result["worst"]
    corner = result["corners"][worst]
    lines = [f"| Term | Kind | At {worst} | From | Taken as |", "|---|---|---|---|---|"]
    for name, kind, _ in TERMS:
        value, detail = corner["terms"][name]
        lines.append(f"| {name.capitalize()} | {kind} | {microvolts(value)} | {detail} | {HOW[name]} |")
    lines.append(f"| Systematic sum | | {microvolts(corner['systematic'])} | | added |")
    lines.append(f"| Random sum | | {microvolts(corner['random'])} | | in quadrature |")
    lines.append(f"| Total | | {microvolts(corner['total'])} | | systematic sum plus random sum |")
    lines += ["", "| Corner | " + " | ".join(name.capitalize() for name, _, _ in TERMS) + " | Total |",
              "|---|" + "---|" * (len(TERMS) + 1)]
    for name in config["corners"]:
        terms = result["corners"][name]["terms"]
        cells = " | ".join(microvolts(terms[term][0]) for term, _, _ in TERMS)
        lines.append(f"| {name} | {cells} | {microvolts(result['corners'][name]['total'])} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_run_arguments(parser, "values")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "kelrail.toml"))
    arguments = parser.parse_args()
    try:
        config = load_config(arguments.config)
        run = Run(arguments.run, config, arguments.sim)
        result = budget(config, run.all_values())
    except RunError as error:
        sys.exit(f"error budget: {error}")
    print(f"Error budget at the worst corner, {result['worst']}, from {'; '.join(run.commands())}")
    print()
    print(markdown(result, config))


if __name__ == "__main__":
    main()
