#!/usr/bin/env python3
"""Loop gain by double injection from the two AC runs that a loop deck writes at each point."""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

POINTS = "loop_points.txt"
RUNS = ("v", "i")
VECTORS = ("v(out)", "v(sense)", "i(vinj)")
TAP = "v(xdut.inn)"
# the series source must hold SENSE - OUT at 1 V in the voltage run and at 0 V in the current run
TOLERANCE = 1e-6
# below this share of the current into OUT, SENSE draws nothing that can be read and Ti is infinite
NO_CURRENT = 1e-12
LOWEST_TOP_HZ = 1e9


class LoopError(Exception):
    pass


# files of a run

def read_points(folder, bench):
    """The points that the deck listed, each a dict of its fields, and the refusals it wrote."""
    path = folder / POINTS
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise LoopError(f"{path.name}: {error.strerror or error}") from None
    if not lines or lines[0] != ["bench", bench]:
        raise LoopError(f"{path.name} does not begin with 'bench {bench}'")
    points, refusals, finished = [], [], False
    for words in lines[1:]:
        if finished:
            raise LoopError(f"{path.name} goes on after its last line 'done'")
        if words[0] == "point" and len(words) >= 2:
            fields = dict(word.partition("=")[::2] for word in words[2:])
            if any(not key or not value for key, value in fields.items()):
                raise LoopError(f"{path.name}: garbled point line {' '.join(words)!r}")
            if any(point["name"] == words[1] for point in points):
                raise LoopError(f"{path.name} lists point {words[1]} twice")
            points.append(fields | {"name": words[1]})
        elif words[0] == "refused":
            refusals.append(" ".join(words[1:]) or "no reason given")
        elif words == ["done"]:
            finished = True
        else:
            raise LoopError(f"{path.name}: garbled line {' '.join(words)!r}")
    if not finished:
        raise LoopError(f"{path.name} has no last line 'done', so the deck did not finish")
    if not points:
        raise LoopError(f"{path.name} lists no point")
    return points, refusals


def read_run(path):
    """Frequency and complex vectors of a file that wrdata wrote with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise LoopError(f"{path.name}: {error.strerror or error}") from None
    if len(lines) < 2:
        raise LoopError(f"{path.name} holds {'nothing' if not lines else 'a header alone'}")
    names = lines[0]
    if names[0] != "frequency" or len(names) % 2 != 1 or names[1::2] != names[2::2]:
        raise LoopError(f"{path.name}: the header is not a frequency and complex vectors")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise LoopError(f"{path.name}, line {number}: {len(words)} values for {len(names)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path.name}, line {number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise LoopError(f"{path.name}, line {number}: a value that is not finite")
        rows.append(row)
    frequency = [row[0] for row in rows]
    if frequency[0] <= 0 or any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise LoopError(f"{path.name}: the frequencies do not rise from above 0 Hz")
    vectors = {name: [complex(row[1 + 2 * index], row[2 + 2 * index]) for row in rows]
               for index, name in enumerate(names[1::2])}
    if missing := [name for name in VECTORS if name not in vectors]:
        raise LoopError(f"{path.name} holds no {', '.join(missing)}")
    return frequency, vectors


# double injection

def combine(voltage_run, current_run, names=("voltage run", "current run")):
    """The loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), Tv and Ti at each frequency.

    vinj runs from SENSE to OUT and the current source drives 1 A into OUT. ngspice counts i(vinj)
    into SENSE's end of the source, so the current into SENSE's load is -i(vinj) and the rest of the
    1 A goes into OUT's side. T is formed as (Tv Io - Is)/(Tv Is + Io + 2 Is), which holds when SENSE
    draws no current at all."""
    frequency, voltage = voltage_run
    current_frequency, current = current_run
    if len(frequency) != len(current_frequency) or any(
            abs(a - b) > 1e-9 * a for a, b in zip(frequency, current_frequency)):
        raise LoopError("the two runs' frequency grids differ")
    gain, forward, backward = [], [], []
    for index, hz in enumerate(frequency):
        out, sense = voltage["v(out)"][index], voltage["v(sense)"][index]
        if abs(sense - out - 1) > TOLERANCE * max(1.0, abs(out), abs(sense)):
            raise LoopError(f"the {names[0]} shows V(sense) - V(out) = {sense - out:.6g} at {hz:.4g} Hz, "
                            f"not the injected 1 V")
        out_i, sense_i = current["v(out)"][index], current["v(sense)"][index]
        if abs(sense_i - out_i) > TOLERANCE * max(abs(out_i), abs(sense_i)):
            raise LoopError(f"the {names[1]} shows V(sense) - V(out) = {sense_i - out_i:.6g} at {hz:.4g} Hz")
        if sense == 0:
            raise LoopError(f"V(sense) is 0 in the {names[0]} at {hz:.4g} Hz")
        tv = -out / sense
        into_sense = -current["i(vinj)"][index]
        into_out = 1 - into_sense
        gain.append((tv * into_out - into_sense) / (tv * into_sense + into_out + 2 * into_sense))
        forward.append(tv)
        backward.append(into_out / into_sense if abs(into_sense) > NO_CURRENT * abs(into_out) else math.inf)
    if max(abs(value) for value in current["v(out)"]) == 0:
        raise LoopError(f"the {names[1]} shows no response at OUT")
    for name, values in (("Tv", forward), ("Ti", backward)):
        if math.isfinite(abs(values[0])) and abs(math.degrees(cmath.phase(values[0]))) > 90:
            raise LoopError(f"{name} starts with the wrong sign ({math.degrees(cmath.phase(values[0])):.1f} deg "
                            f"at {frequency[0]:.4g} Hz)")
    for index, value in enumerate(gain):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
            raise LoopError(f"the combined loop gain is {value} at {frequency[index]:.4g} Hz")
    if abs(math.degrees(cmath.phase(gain[0]))) > 90:
        raise LoopError(f"the loop gain starts with the wrong sign at {frequency[0]:.4g} Hz")
    return gain, forward, backward


def decibels(values):
    return [20 * math.log10(abs(value)) for value in values]


def unwrapped_phase(values):
    """Phase in degrees, continuous from the first point."""
    phase = [math.degrees(cmath.phase(values[0]))]
    for before, after in zip(values, values[1:]):
        step = math.degrees(cmath.phase(after / before))
        phase.append(phase[-1] + step)
    return phase


def between(frequency, values, index, fraction):
    """Frequency and value a fraction of the way from point index to the next, in log frequency."""
    low, high = math.log(frequency[index]), math.log(frequency[index + 1])
    return math.exp(low + fraction * (high - low)), values[index] + fraction * (values[index + 1] - values[index])


def falling_crossings(frequency, gain_db):
    """Each point where the gain falls through 0 dB, as (index, fraction)."""
    found = []
    for index in range(len(frequency) - 1):
        if gain_db[index] >= 0 > gain_db[index + 1]:
            found.append((index, gain_db[index] / (gain_db[index] - gain_db[index + 1])))
    return found


def phase_crossovers(frequency, phase, gain_db):
    """Gain in dB and frequency wherever the phase passes an odd multiple of 180 degrees."""
    found = []
    for index in range(len(frequency) - 1):
        low, high = sorted((phase[index], phase[index + 1]))
        turn = 360 * math.ceil((low - 180) / 360) + 180
        while turn <= high:
            if phase[index + 1] != phase[index]:
                fraction = (turn - phase[index]) / (phase[index + 1] - phase[index])
                hz, _ = between(frequency, phase, index, fraction)
                found.append((gain_db[index] + fraction * (gain_db[index + 1] - gain_db[index]), hz, "phase crossover"))
            turn += 360
    return found


def peaks_above(frequency, gain_db, lowest):
    """Local maxima of the gain above a frequency, refined by a parabola through three points in log
    frequency; the upper end counts when the gain still rises into it."""
    found = []
    last = len(frequency) - 1
    for index in range(1, last):
        if frequency[index] <= lowest or not gain_db[index - 1] < gain_db[index] >= gain_db[index + 1]:
            continue
        x = [math.log(frequency[index + step]) for step in (-1, 0, 1)]
        y = gain_db[index - 1:index + 2]
        first = (y[1] - y[0]) / (x[1] - x[0])
        curve = ((y[2] - y[1]) / (x[2] - x[1]) - first) / (x[2] - x[0])
        top = min(max((x[0] + x[1]) / 2 - first / (2 * curve), x[0]), x[2]) if curve < 0 else x[1]
        peak = y[0] + first * (top - x[0]) + curve * (top - x[0]) * (top - x[1])
        found.append((max(peak, y[1]), math.exp(top), "peak"))
    if last > 0 and frequency[last] > lowest and gain_db[last] > gain_db[last - 1]:
        found.append((gain_db[last], frequency[last], "upper end"))
    return found


def measure(frequency, gain):
    """Unity-gain frequency and phase margin at the last 0 dB crossing, and the loop margin: the worst gain
    where the phase passes -180 degrees or at a peak above the first crossing, else the gain at the upper end."""
    gain_db, phase = decibels(gain), unwrapped_phase(gain)
    crossings = falling_crossings(frequency, gain_db)
    if not crossings:
        raise LoopError("the loop gain never falls through 0 dB")
    hz, at_crossing = between(frequency, phase, *crossings[-1])
    first, _ = between(frequency, phase, *crossings[0])
    candidates = phase_crossovers(frequency, phase, gain_db) + peaks_above(frequency, gain_db, first)
    margin = max(candidates) if candidates else (gain_db[-1], frequency[-1], "upper end")
    return {"ugf_hz": hz, "pm_deg": 180 + at_crossing, "margin_db": margin[0], "margin_hz": margin[1],
            "margin_at": margin[2], "gain_db": gain_db, "phase": phase}


# one point

def point_files(folder, point):
    return [folder / f"loop_{point['name']}_{run}.txt" for run in RUNS]


def analyse(folder, point, crossing=True):
    voltage_path, current_path = point_files(folder, point)
    voltage_run = read_run(voltage_path)
    gain, _, _ = combine(voltage_run, read_run(current_path), (voltage_path.name, current_path.name))
    frequency = voltage_run[0]
    result = {"frequency": frequency, "gain": gain, "low_db": 20 * math.log10(abs(gain[0]))}
    if crossing:
        result |= measure(frequency, gain)
        if TAP in voltage_run[1]:
            sense = voltage_run[1]["v(sense)"]
            tap = unwrapped_phase([inn / over for inn, over in zip(voltage_run[1][TAP], sense)])
            index, fraction = falling_crossings(frequency, result["gain_db"])[-1]
            result["tap_deg"] = between(frequency, tap, index, fraction)[1]
    return result


def where(point):
    parts = []
    if "cm" in point:
        parts.append(f"CM {point['cm']} V")
    if "out" in point:
        parts.append(f"OUT {point['out']} V")
    if "load" in point:
        parts.append(f"load {point['load']} Ohm")
    return ", ".join(parts) or f"point {point['name']}"


def diagnostic(bench, point, result):
    text = f"{bench}: {where(point)}"
    if "ugf_hz" not in result:
        return f"{text}, loop gain {result['low_db']:.6g} dB at {result['frequency'][0]:.4g} Hz"
    text += (f", UGF {result['ugf_hz'] / 1e6:.6g} MHz, PM {result['pm_deg']:.6g} deg, margin {result['margin_db']:.4g} dB"
             f" at {result['margin_hz'] / 1e6:.4g} MHz ({result['margin_at']})")
    if "tap_deg" in result:
        text += f", tap {result['tap_deg']:.4g} deg at the crossing"
    return text


# figures of each deck

def roles(point):
    return set(point.get("for", "").split(","))


def figures(bench, points, results, folder):
    if bench == "ac_open":
        return {"gain_db": results[0]["low_db"]}
    if bench == "ac_loop":
        write_plot(folder / "ac_loop.txt", results[0])
        return {"ugf_mhz": results[0]["ugf_hz"] / 1e6, "pm_deg": results[0]["pm_deg"]}
    if bench == "stability":
        pm = [result["pm_deg"] for point, result in zip(points, results) if "pm" in roles(point)]
        margin = [result for point, result in zip(points, results) if "margin" in roles(point)]
        if not pm or not margin:
            raise LoopError("the deck marked no point for the phase margin or no point for the loop margin")
        short = [result for result in margin if result["frequency"][-1] < LOWEST_TOP_HZ]
        if short:
            raise LoopError(f"a loop margin sweep ends at {short[0]['frequency'][-1]:.4g} Hz, under 1 GHz")
        return {"pm_min_deg": min(pm), "loop_margin_db": max(result["margin_db"] for result in margin)}
    if bench == "g2_loop":
        return {"pm_min_deg": min(result["pm_deg"] for result in results),
                "ugf_min_mhz": min(result["ugf_hz"] for result in results) / 1e6}
    raise LoopError(f"no figures are defined for bench {bench}")


def write_plot(path, result):
    """Frequency, gain in dB and phase in degrees, in the column layout of a wrdata of two real vectors."""
    lines = [f" {hz:.10e} {db:.10e} {hz:.10e} {phase:.10e}"
             for hz, db, phase in zip(result["frequency"], result["gain_db"], result["phase"])]
    path.write_text("\n".join(lines) + "\n")


def report(bench, folder):
    """Diagnostic lines and figures, or LoopError with every reason for refusing them."""
    points, refusals = read_points(folder, bench)
    lines, results, problems = [], [], [f"the deck refused: {reason}" for reason in refusals]
    for point in points:
        try:
            result = analyse(folder, point, crossing=bench != "ac_open")
        except LoopError as error:
            problems.append(f"{where(point)}: {error}")
            continue
        lines.append(diagnostic(bench, point, result))
        results.append(result)
    if problems:
        raise LoopError("; ".join(problems), lines)
    found = figures(bench, points, results, folder)
    if bench == "stability":
        point, result = max(((point, result) for point, result in zip(points, results) if "margin" in roles(point)),
                            key=lambda pair: pair[1]["margin_db"])
        lines.append(f"stability: worst loop margin {result['margin_db']:.4g} dB at {where(point)}, "
                     f"{result['margin_hz'] / 1e6:.4g} MHz ({result['margin_at']})")
    for name, value in found.items():
        if not math.isfinite(value):
            raise LoopError(f"{name} is {value}", lines)
    return lines + [f"{name} = {value:.6g}" for name, value in found.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ac_open", "ac_loop", "stability", "g2_loop"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder of the deck (default: $SIGNOFF_DIR, else here)")
    arguments = parser.parse_args(argv)
    try:
        lines = report(arguments.bench, Path(arguments.folder))
    except LoopError as error:
        for line in error.args[1] if len(error.args) > 1 else []:
            print(line)
        print(f"{arguments.bench}: refused, {error.args[0]}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
