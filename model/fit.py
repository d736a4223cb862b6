"""Fits of the kelrail Verilog-A model's parameters to the block benches' results."""

import math
import re
from pathlib import Path

import numpy as np

# the common modes of the gm table, as fractions of VDD, with the two 0.1 V points beside the rails
CM_FRACTIONS = (1 / 6, 1 / 3, 1 / 2, 2 / 3, 5 / 6)
RAIL_GAP = 0.1
LOAD_OHM = 20e3
LOAD_F = 2e-12
# The cascode paths are flat below the fit band. Its top is fixed, well above every corner's
# UGF, because a section fitted only up to the UGF can ring above it and cross 0 dB again.
FIT_LOW_HZ = 1e5
FIT_HIGH_HZ = 10 ** 7.5
FIT_TOLERANCE = 0.06
LOW_HZ = 10.0
MID_HZ = 1e4
INPUT_HZ = 1e6
SELECT_HZ = 10 ** 6.5
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")


class FitError(Exception):
    pass


def common_modes(vdd):
    """The nine CM points of the gm, slew and offset tables, rails included."""
    if not math.isfinite(vdd) or vdd <= 4 * RAIL_GAP:
        raise FitError(f"supply {vdd} V leaves no room for the CM points")
    inner = [round(vdd * fraction, 6) for fraction in CM_FRACTIONS]
    return [0.0, RAIL_GAP] + inner + [round(vdd - RAIL_GAP, 6), vdd]


def printed_values(text):
    """{name: value} of every 'name = number' line of an ngspice log; a name printed twice is an error."""
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if not match:
            continue
        name, value = match[1], match[2]
        try:
            number = float(value)
        except ValueError:
            raise FitError(f"unreadable value in '{line.strip()}'") from None
        if not math.isfinite(number):
            raise FitError(f"{name} is {value}")
        if name in found:
            raise FitError(f"{name} printed twice")
        found[name] = number
    return found


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and {vector name: values}, complex where the file holds a real and an
    imaginary column for each vector.
    """
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error}") from None
    if len(lines) < 3:
        raise FitError(f"{path}: {len(lines)} lines, a header and at least two rows are needed")
    names = lines[0].split()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise FitError(f"{path}: a row is not numbers") from None
    if rows.ndim != 2 or not np.all(np.isfinite(rows)):
        raise FitError(f"{path}: ragged or non-finite rows")
    columns = rows.shape[1]
    vectors = names[1:]
    if columns != len(names):
        raise FitError(f"{path}: {columns} columns for {len(names)} names")
    # a complex vector names both its columns
    if len(vectors) % 2 == 0 and vectors[0::2] == vectors[1::2]:
        values = {name: rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index] for index, name in enumerate(vectors[0::2])}
    elif len(set(vectors)) == len(vectors):
        values = {name: rows[:, 1 + index] for index, name in enumerate(vectors)}
    else:
        raise FitError(f"{path}: repeated names that are not the two columns of a complex vector")
    scale = rows[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise FitError(f"{path}: the scale does not rise")
    return scale, values


def value_at(frequency, values, wanted):
    """The sample at the grid point nearest to the wanted frequency, within 5%."""
    index = int(np.argmin(np.abs(np.log(frequency / wanted))))
    if abs(frequency[index] / wanted - 1) > 0.05:
        raise FitError(f"no point near {wanted:g} Hz")
    return values[index]


def section(frequency, response, low, high, tolerance=FIT_TOLERANCE, passes=5):
    """(a1, a2, b1, b2, error) of (1 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2) fitted to a normalised response.

    The fit is linear in the coefficients and takes the points from low to high; each pass
    divides by the last pass's denominator (Sanathanan and Koerner), which takes away the plain
    linear fit's pull towards the top of the band. The full form is tried first, then b2 = 0, then
    a first-order section, which is given a second pole ten times above the band so that every
    path has the same form. A negative b2 puts a zero in the right half plane, which turns the
    phase round above the band, so such a fit is passed over, as is one with a pole in the right
    half plane or one that strays more than the tolerance from a point of the band (the response
    is near one there). The first fit left is taken.
    """
    chosen = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(chosen) < 5:
        raise FitError(f"{np.count_nonzero(chosen)} points from {low:g} Hz to {high:g} Hz")
    s = 2j * np.pi * frequency[chosen]
    measured = response[chosen]
    spare = 1 / (2 * np.pi * 10 * high)
    reasons = []
    for terms in (4, 3, 2):
        # the first-order fit is made to the response with the spare pole taken out
        wanted = measured * (1 + spare * s) if terms == 2 else measured
        weight = np.ones(len(s))
        for _ in range(passes):
            columns = [wanted * s, wanted * s ** 2, -s, -s ** 2] if terms > 2 else [wanted * s, -s]
            matrix = np.column_stack(columns[:terms]) / weight[:, None]
            target = (1 - wanted) / weight
            stacked = np.vstack([matrix.real, matrix.imag])
            scale = np.abs(stacked).max(axis=0)
            solution = list(np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]),
                                            rcond=None)[0] / scale)
            if terms == 2:
                a1, b1 = solution
                a2 = b2 = 0.0
            else:
                a1, a2, b1, b2 = solution + [0.0] * (4 - terms)
            weight = np.abs(1 + a1 * s + a2 * s ** 2)
        if terms == 2:
            a1, a2 = a1 + spare, a1 * spare
        fitted = (1 + b1 * s + b2 * s ** 2) / (1 + a1 * s + a2 * s ** 2)
        error = float(np.max(np.abs(fitted - measured)))
        if b2 < 0:
            reasons.append(f"b2 = {b2:.3g} s^2 is negative")
        elif not (a1 > 0 and a2 > 0):
            reasons.append(f"a pole in the right half plane (a1 = {a1:.3g} s, a2 = {a2:.3g} s^2)")
        elif error > tolerance:
            reasons.append(f"it strays {error:.3f} from the response")
        else:
            return float(a1), float(a2), float(b1), float(b2), error
    raise FitError(f"no section fits the response from {low:g} Hz to {high:g} Hz: {'; '.join(reasons)}")


def divider(admittance, midpoint, rdiv, frequency):
    """(cmid, cmidp, csense) of the select's divider from SENSE's admittance and the midpoint's share.

    Each half of the divider is rdiv/2, the upper one bridged by cmid; the midpoint has cmidp to
    ground and SENSE has csense. One frequency where the midpoint is between its resistive and
    capacitive shares is enough, since every element is linear.
    """
    if not rdiv > 0 or abs(1 - midpoint) < 1e-6:
        raise FitError("the divider's midpoint follows SENSE, or its resistance is not positive")
    omega = 2 * np.pi * frequency
    half = 2 / rdiv
    # (1/m - 1) (G + j w cmid) = G + j w cmidp, real and imaginary parts
    ratio = 1 / midpoint - 1
    matrix = np.array([[-omega * ratio.imag, 0.0], [omega * ratio.real, -omega]])
    target = np.array([half - half * ratio.real, -half * ratio.imag])
    cmid, cmidp = np.linalg.solve(matrix, target)
    upper = (1 - midpoint) * (half + 1j * omega * cmid)
    csense = (admittance - upper).imag / omega
    for name, number in [("cmid", cmid), ("cmidp", cmidp), ("csense", csense)]:
        if not number >= 0:
            raise FitError(f"{name} = {number:.4g} F is negative")
    return float(cmid), float(cmidp), float(csense)


def regulator_branch(frequency, admittance, low, high):
    """(conductance, capacitance) of a series RC whose conductance GP gains above the regulator's band.

    The conductance is the rise of the real part at the top of the fit band over its value at
    low, and the branch's corner is the first frequency from FIT_LOW_HZ up at which half of
    that rise is reached. No rise gives no branch.
    """
    rise = admittance.real - value_at(frequency, admittance, low).real
    top = value_at(frequency, rise, high)
    if top <= 0:
        return 0.0, 0.0
    above = np.nonzero((frequency >= FIT_LOW_HZ) & (frequency <= high) & (rise >= top / 2))[0]
    corner = frequency[above[0]]
    return float(top), float(top / (2 * np.pi * corner))


def slew_current(tails, folding):
    """The first stage's largest output current: its tails, unless a folding source runs out first."""
    if tails <= 0 or folding <= 0:
        raise FitError(f"tail current {tails:g} A and folding current {folding:g} A must both be positive")
    return min(tails, folding)


def point_table(values, count, name):
    """[NAME_0, ..., NAME_count-1] from the printed values."""
    try:
        return [values[f"{name}_{index}"] for index in range(count)]
    except KeyError as error:
        raise FitError(f"the blocks bench printed no {error.args[0]}") from None


def sweep_vectors(sweep, names, label):
    frequency, found = sweep
    try:
        return frequency, [found[name] for name in names]
    except KeyError as error:
        raise FitError(f"the {label} sweep has no {error.args[0]}") from None


def parameters(vdd, values, sweeps):
    """The model's parameters from the block bench's printed values and its four sweeps at mid-supply.

    values holds NAME_K for each CM point K (gmx, gpx, vos, out, tails) and NAME_mid for the
    mid-supply figures. sweeps maps "input", "gp", "gn" and "out" to (frequency, {vector: response})
    from read_wrdata: INN driven with GP, GN and OUT shorted; then GP, GN and OUT each driven
    with the other two shorted.
    """
    cms = common_modes(vdd)
    count = len(cms)
    middle = cms.index(round(vdd / 2, 6))
    gm = point_table(values, count, "gmx")
    if min(gm) <= 0:
        raise FitError("the input gm is not positive at every CM point")
    share = [top / total for top, total in zip(point_table(values, count, "gpx"), gm)]
    if not all(-0.05 <= part <= 1.05 for part in share):
        raise FitError("the share of the input current at GP is outside 0 to 1")
    offsets = point_table(values, count, "vos")
    # at the rails the output cannot cross, so the offset is taken from the points 0.1 V inside
    offsets[0], offsets[-1] = offsets[1], offsets[-2]
    outputs = point_table(values, count, "out")
    try:
        mid = {name: values[f"{name}_mid"] for name in ("gpq", "gnq", "iq", "iqo", "vbias", "rdiv", "itop")}
    except KeyError as error:
        raise FitError(f"the blocks bench printed no {error.args[0]}") from None
    for name in ("iq", "iqo", "vbias", "rdiv", "itop"):
        if not mid[name] > 0:
            raise FitError(f"{name}_mid = {mid[name]:.4g} is not positive")
    slew = [slew_current(tails, mid["itop"]) for tails in point_table(values, count, "tails")]

    frequency_in, (input_p, input_n, input_gate, select, midpoint) = sweep_vectors(
        sweeps.get("input", (None, {})), ("ip", "in", "yin", "ysel", "msel"), "input")
    frequency_p, (ypp, ynp, yop) = sweep_vectors(sweeps.get("gp", (None, {})), ("ypp", "ynp", "yop"), "GP")
    frequency_n, (ypn, ynn, yon) = sweep_vectors(sweeps.get("gn", (None, {})), ("ypn", "ynn", "yon"), "GN")
    frequency_out, (miller_p, miller_n, yoo) = sweep_vectors(sweeps.get("out", (None, {})), ("mp", "mn", "yoo"), "OUT")

    def low(frequency, response):
        return value_at(frequency, response, LOW_HZ).real

    def capacitance(frequency, response, hz=MID_HZ):
        return value_at(frequency, response, hz).imag / (2 * np.pi * hz)

    card = {f"cm{index}": cm for index, cm in enumerate(cms)}
    card |= {f"gm{index}": number for index, number in enumerate(gm)}
    card |= {f"sp{index}": min(max(part, 0.0), 1.0) for index, part in enumerate(share)}
    card |= {f"is{index}": number for index, number in enumerate(slew)}
    card |= {f"vos{index}": number for index, number in enumerate(offsets)}
    card |= {
        "gpp": low(frequency_p, ypp), "gpn": low(frequency_n, ypn),
        "gnp": low(frequency_p, ynp), "gnn": low(frequency_n, ynn),
        "cpp": capacitance(frequency_p, ypp), "cpn": capacitance(frequency_n, ypn),
        "cnp": capacitance(frequency_p, ynp), "cnn": capacitance(frequency_n, ynn),
        "gpq": mid["gpq"], "gnq": mid["gnq"],
        "ccp": capacitance(frequency_out, miller_p), "ccn": capacitance(frequency_out, miller_n),
        "gop": low(frequency_p, yop), "gon": low(frequency_n, yon),
        "go": low(frequency_out, yoo) - 1 / LOAD_OHM,
        "iqo": mid["iqo"], "iq": mid["iq"], "rbias": mid["vbias"] / 5e-6,
        "vlo": max(outputs[0], 0.0), "vhi": max(vdd - outputs[-1], 0.0),
        "cin": capacitance(frequency_in, input_gate, INPUT_HZ), "rdiv": mid["rdiv"],
    }
    card["gpb"], card["cpb"] = regulator_branch(frequency_p, ypp, LOW_HZ, FIT_HIGH_HZ)
    card["cpp"] -= card["cpb"]
    card["co"] = max(capacitance(frequency_out, yoo) - LOAD_F - card["ccp"] - card["ccn"], 0.0)
    # the gates' admittance must leave the first stage stable and its gain finite
    determinant = card["gpp"] * card["gnn"] - card["gpn"] * card["gnp"]
    if not (card["gpp"] > 0 and card["gnn"] > 0 and determinant > 0):
        raise FitError(f"the first stage's conductance matrix is not positive definite "
                       f"({card['gpp']:.4g}, {card['gpn']:.4g}, {card['gnp']:.4g}, {card['gnn']:.4g} S)")
    for name in ("cpp", "cnn", "ccp", "ccn", "gop", "gon", "go", "cin"):
        if not card[name] > 0:
            raise FitError(f"{name} = {card[name]:.4g} is not positive")

    # the cascode paths, normalised to their flat part at MID_HZ
    high = FIT_HIGH_HZ
    input_total = input_p + input_n
    errors = {}
    card["ina1"], card["ina2"], card["inb1"], card["inb2"], errors["input_fit_pct"] = section(
        frequency_in, input_total / value_at(frequency_in, input_total, MID_HZ), FIT_LOW_HZ, high)
    # each Miller path is held to the tolerance in its share of the whole Miller current
    s_out = 2j * np.pi * frequency_out
    miller = card["ccp"] + card["ccn"]
    for prefix, path, capacitor, label in (("mp", miller_p, "ccp", "miller_gp_fit_pct"),
                                           ("mn", miller_n, "ccn", "miller_gn_fit_pct")):
        share_of_miller = card[capacitor] / miller
        card[f"{prefix}a1"], card[f"{prefix}a2"], card[f"{prefix}b1"], card[f"{prefix}b2"], error = section(
            frequency_out, path / (s_out * card[capacitor]), FIT_LOW_HZ, high, FIT_TOLERANCE / share_of_miller)
        errors[label] = share_of_miller * error

    # the Miller capacitors as OUT sees them, in series with the folding nodes, which damps OUT above the band
    load = (yoo - low(frequency_out, yoo) - s_out * (LOAD_F + card["co"])) / (s_out * miller)
    card["moa1"], card["moa2"], card["mob1"], card["mob2"], errors["miller_out_fit_pct"] = section(
        frequency_out, load, FIT_LOW_HZ, high)

    card["cmid"], card["cmidp"], card["csense"] = divider(
        value_at(frequency_in, select, SELECT_HZ), value_at(frequency_in, midpoint, SELECT_HZ), mid["rdiv"], SELECT_HZ)
    return card, {name: 100 * error for name, error in errors.items()}


def model_card(card, name="kelrailm", module="kelrail"):
    """A .model card for ngspice, one parameter a line."""
    lines = [f".model {name} {module}"]
    for key, number in card.items():
        if not math.isfinite(number):
            raise FitError(f"{key} is {number}")
        lines.append(f"+ {key}={number:.10g}")
    return "\n".join(lines) + "\n"


def harmonic_distortion(time, signal, frequency, periods, harmonics=9):
    """THD in dB of the last whole periods of a waveform, from an FFT of it resampled evenly."""
    if periods < 1 or len(time) != len(signal) or len(time) < 16:
        raise FitError("too few samples or periods for an FFT")
    end = time[-1]
    start = end - periods / frequency
    if start < time[0]:
        raise FitError(f"the waveform is shorter than {periods} periods")
    count = 256 * periods
    even = np.linspace(start, end, count, endpoint=False)
    samples = np.interp(even, time, signal)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / count
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise FitError("no fundamental")
    bins = [periods * order for order in range(2, harmonics + 1) if periods * order < len(spectrum)]
    distortion = math.sqrt(sum(spectrum[index] ** 2 for index in bins)) / fundamental
    return 20 * math.log10(max(distortion, 1e-15)), 2 * fundamental
