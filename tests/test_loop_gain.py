"""Double injection and the loop figures on loops whose loop gain is worked out here."""

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_benches import POSTS, SPICEINIT, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "loop"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
import loop_gain  # noqa: E402

# ac dec 50 0.1 10g, as the decks sweep
GRID = [10 ** (-1 + index / 50) for index in range(551)]
# the loop of tests/cases/loop/peaking.sp and of the stand-in tests/cases/loop/kelrail.spice
PEAKING = {"gm": 1e-3, "r1": 1e6, "c1": 15.9e-12, "rout": 300, "lout": 1e-6, "cl": 2e-12, "rs": 100e3, "cs": 0.5e-12}


# loops worked out here

def peaking_parts(hz, rl=None, **changes):
    """Open-circuit gain and output impedance of the driver side at OUT, and SENSE's admittance."""
    p, s = PEAKING | changes, 2j * math.pi * hz
    gain = p["gm"] * p["r1"] / (1 + s * p["r1"] * p["c1"])
    series = p["rout"] + s * p["lout"]
    load = s * p["cl"] + (1 / rl if rl else 0)
    return gain / (1 + series * load), series / (1 + series * load), 1 / p["rs"] + s * p["cs"]


def true_gain(gain, impedance, admittance):
    return gain / (1 + impedance * admittance)


def single_injection(gain, impedance, admittance):
    return gain + impedance * admittance


def db(value):
    return 20 * math.log10(abs(value))


def from_loop(gain_of, impedance=1e3):
    """Driver parts that give exactly the loop gain gain_of(s), with a SENSE load of 10 uS and 0.1 pF."""
    def parts(hz):
        s = 2j * math.pi * hz
        admittance = 1e-5 + s * 0.1e-12
        return gain_of(s) * (1 + impedance * admittance), impedance, admittance
    return parts


def write_runs(folder, name, parts, grid=GRID):
    """The two files of one point, as ngspice writes them for a driver with those parts."""
    rows = {"v": [], "i": []}
    for hz in grid:
        gain, impedance, admittance = parts(hz)
        sense = 1 / (1 + single_injection(gain, impedance, admittance))
        rows["v"].append((hz, sense - 1, sense, -admittance * sense))
        level = impedance / (impedance * admittance + 1 + gain)
        rows["i"].append((hz, level, level, -admittance * level))
    for run, values in rows.items():
        lines = [" frequency v(out) v(out) v(sense) v(sense) i(vinj) i(vinj)"]
        lines += [" " + " ".join(f"{number: .10e}" for number in (hz, out.real, out.imag, sense.real, sense.imag,
                                                                  current.real, current.imag))
                  for hz, out, sense, current in values]
        (folder / f"loop_{name}_{run}.txt").write_text("\n".join(lines) + "\n")


def write_points(folder, bench, points, refusals=(), done=True):
    lines = [f"bench {bench}"] + [f"point {name} {fields}".rstrip() for name, fields in points]
    lines += [f"refused {reason}" for reason in refusals] + (["done"] if done else [])
    (folder / "loop_points.txt").write_text("\n".join(lines) + "\n")


def figures(folder, bench):
    """Exit status, figures and output of the post run as signoff runs it."""
    done = subprocess.run([sys.executable, str(BENCHES / "loop_gain.py"), bench], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name:
            found[name] = float(value)
    return done.returncode, found, done.stdout + done.stderr


def fine_peak(gain_of, low, high):
    """Highest local maximum of the gain in dB between two frequencies, on a grid of 20,000 points a decade."""
    count = int(20000 * math.log10(high / low))
    gains = [db(gain_of(2j * math.pi * low * (high / low) ** (index / count))) for index in range(count + 1)]
    return max(gain for before, gain, after in zip(gains, gains[1:], gains[2:]) if before < gain >= after)


def bisect(function, low, high):
    """Frequency in a log span where function falls through 0."""
    low, high = math.log(low), math.log(high)
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if function(math.exp(middle)) > 0 else (low, middle)
    return math.exp(low)


def peaking_ugf_pm(**changes):
    def loop(hz):
        return true_gain(*peaking_parts(hz, **changes))
    ugf = bisect(lambda hz: abs(loop(hz)) - 1, 1e6, 5e7)
    return ugf, 180 + math.degrees(cmath.phase(loop(ugf)))


def test_every_loop_deck_has_its_post():
    assert POSTS == {name: f"python3 benches/loop_gain.py {name}" for name in ("ac_open", "ac_loop", "stability", "g2_loop")}


# the peaking loop

def test_synthetic_peaking_loop_reads_the_true_gain(tmp_path):
    write_runs(tmp_path, "0", peaking_parts)
    voltage, current = (loop_gain.read_run(tmp_path / f"loop_0_{run}.txt") for run in ("v", "i"))
    gain, forward, _ = loop_gain.combine(voltage, current)
    errors = [db(found / true_gain(*peaking_parts(hz))) for hz, found in zip(GRID, gain)]
    assert max(map(abs, errors)) < 0.1
    # the single injection reads the output's impedance peak near 100 MHz as a loop margin 8 dB too high
    true = fine_peak(lambda s: true_gain(*peaking_parts(s.imag / (2 * math.pi))), 3e7, 3e8)
    assert loop_gain.measure(GRID, gain)["margin_db"] == pytest.approx(true, abs=0.05)
    assert loop_gain.measure(GRID, forward)["margin_db"] - true > 6


def peaking_deck(folder, edit=None):
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = (CASES / "peaking.sp").read_text()
    if edit:
        assert edit[0] in text, edit[0]
        text = text.replace(*edit)
    (folder / "peaking.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "peaking.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout + done.stderr
    return figures(folder, "ac_loop")


def test_peaking_deck_reads_the_true_gain(tmp_path):
    code, found, output = peaking_deck(tmp_path)
    assert code == 0, output
    voltage, current = (loop_gain.read_run(tmp_path / f"loop_0_{run}.txt") for run in ("v", "i"))
    gain, forward, _ = loop_gain.combine(voltage, current)
    assert max(abs(db(found_gain / true_gain(*peaking_parts(hz)))) for hz, found_gain in zip(GRID, gain)) < 0.1
    true = fine_peak(lambda s: true_gain(*peaking_parts(s.imag / (2 * math.pi))), 3e7, 3e8)
    assert loop_gain.measure(GRID, gain)["margin_db"] == pytest.approx(true, abs=0.05)
    assert loop_gain.measure(GRID, forward)["margin_db"] - true > 6
    ugf, pm = peaking_ugf_pm()
    assert found["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=1e-3)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.1)
    # the plot file holds the same loop gain
    frequency, (plot_db, plot_phase) = datasheet_plots.load_columns(tmp_path / "ac_loop.txt", 2)
    assert list(frequency) == pytest.approx(GRID, rel=1e-9)
    assert plot_db[300] == pytest.approx(db(gain[300]), abs=1e-6)


@pytest.mark.parametrize("edit, reason", [
    (("iinj 0 out dc 0 ac 0", "iinj out 0 dc 0 ac 0"), "Ti starts with the wrong sign"),
    (("vinj sense out dc 0 ac 1", "vinj out sense dc 0 ac 1"), "not the injected 1 V"),
    (("alter iinj acmag = 1", "alter iinj acmag = 0"), "shows no response at OUT"),
    (("alter vinj acmag = 0", "alter vinj acmag = 1"), "V(sense) - V(out) = 1"),
])
def test_peaking_deck_with_a_slipped_injection_is_refused(tmp_path, edit, reason):
    code, found, output = peaking_deck(tmp_path, edit)
    assert code != 0 and not found
    assert reason in output and "ac_loop: refused" in output


@pytest.mark.parametrize("deck", ["ac_loop", "stability"])
def test_loop_decks_on_a_peaking_standin(tmp_path, deck):
    # the stand-in is linear, so every CM gives the same loop, and its worst margin is the resonance peak
    run = run_deck(tmp_path, deck, (CASES / "kelrail.spice").read_text())
    if deck == "ac_loop":
        ugf, pm = peaking_ugf_pm(rl=20e3)
        assert run["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=1e-3)
        assert run["pm_deg"] == pytest.approx(pm, abs=0.1)
        return
    loads = (None, 20e3)
    assert run["pm_min_deg"] == pytest.approx(min(peaking_ugf_pm(rl=rl)[1] for rl in loads), abs=0.1)
    peaks = [fine_peak(lambda s, rl=rl: true_gain(*peaking_parts(s.imag / (2 * math.pi), rl=rl)), 3e7, 3e8)
             for rl in loads]
    assert run["loop_margin_db"] == pytest.approx(max(peaks), abs=0.05)
    assert "(peak)" in run.stdout


# loop margin

UNITY = 2 * math.pi * 10e6
DC_GAIN = 1e4


def dominant(s):
    return DC_GAIN / (1 + s * DC_GAIN / UNITY)


def crossover_loop(s):
    # a double pole at 40 MHz: the phase passes -180 degrees just above it, where the gain is about 0.25/2
    return dominant(s) / (1 + s / (2 * math.pi * 40e6)) ** 2


def resonant_loop(s):
    # a bump of Q 3 over Q 1 at 100 MHz, whose phase never reaches -180 degrees
    w0 = 2 * math.pi * 100e6
    return dominant(s) * (1 + s / w0 + (s / w0) ** 2) / (1 + s / (3 * w0) + (s / w0) ** 2)


def plain_loop(s):
    # one more pole at 40 MHz: the phase nears -180 degrees and never reaches it, and the gain only falls
    return dominant(s) / (1 + s / (2 * math.pi * 40e6))


def margin_of(tmp_path, loop):
    write_runs(tmp_path, "0", from_loop(loop))
    write_points(tmp_path, "stability", [("0", "cm=0.1 load=1e12 for=pm,margin")])
    code, found, output = figures(tmp_path, "stability")
    assert code == 0, output
    return found["loop_margin_db"], output


def test_loop_margin_at_a_phase_crossover(tmp_path):
    margin, output = margin_of(tmp_path, crossover_loop)
    crossover = bisect(lambda hz: cmath.phase(-crossover_loop(2j * math.pi * hz)), 1e7, 1e8)
    assert crossover == pytest.approx(40e6, rel=1e-3)
    assert margin == pytest.approx(db(crossover_loop(2j * math.pi * crossover)), abs=0.02)
    assert margin == pytest.approx(db(0.125), abs=0.01)
    assert "at 40 MHz (phase crossover)" in output


def test_loop_margin_at_a_resonance_peak_above_the_crossing(tmp_path):
    margin, output = margin_of(tmp_path, resonant_loop)
    assert margin == pytest.approx(fine_peak(resonant_loop, 3e7, 3e8), abs=0.02)
    assert margin == pytest.approx(db(0.1 * 3), abs=0.3)
    assert "MHz (peak)" in output


def test_loop_margin_with_neither_takes_the_upper_end(tmp_path):
    margin, output = margin_of(tmp_path, plain_loop)
    assert margin == pytest.approx(db(plain_loop(2j * math.pi * 1e10)), abs=1e-3)
    assert "at 1e+04 MHz (upper end)" in output


def test_loop_margin_takes_the_worst_margin_point_and_phase_margin_the_grid(tmp_path):
    # the point marked for the margin alone has the worst phase margin, which must not count
    write_runs(tmp_path, "0", from_loop(plain_loop))
    write_runs(tmp_path, "1", from_loop(crossover_loop))
    write_runs(tmp_path, "2", from_loop(resonant_loop))
    write_points(tmp_path, "stability", [("0", "cm=0.1 load=1e12 for=pm,margin"), ("1", "cm=0.2 load=1e12 for=pm"),
                                         ("2", "cm=0.81 load=1e12 for=margin")])
    code, found, output = figures(tmp_path, "stability")
    assert code == 0, output
    crossover_pm = loop_gain.measure(GRID, [crossover_loop(2j * math.pi * hz) for hz in GRID])["pm_deg"]
    assert found["pm_min_deg"] == pytest.approx(crossover_pm, abs=1e-3)
    assert found["loop_margin_db"] == pytest.approx(fine_peak(resonant_loop, 3e7, 3e8), abs=0.02)
    assert "worst loop margin" in output and "CM 0.81 V" in output.splitlines()[-3]


def test_loop_margin_needs_a_sweep_to_1_ghz(tmp_path):
    write_runs(tmp_path, "0", from_loop(crossover_loop), grid=GRID[:500])
    write_points(tmp_path, "stability", [("0", "cm=0.1 load=1e12 for=pm,margin")])
    code, found, output = figures(tmp_path, "stability")
    assert code != 0 and not found and "under 1 GHz" in output


# refusals

@pytest.fixture
def good_point(tmp_path):
    write_runs(tmp_path, "0", peaking_parts)
    write_points(tmp_path, "ac_loop", [("0", "cm=0.9 load=20k")])
    return tmp_path


def test_good_point_gives_figures(good_point):
    code, found, _ = figures(good_point, "ac_loop")
    assert code == 0 and set(found) == {"ugf_mhz", "pm_deg"}


def test_swapped_runs_are_refused(good_point):
    voltage, current = (good_point / f"loop_0_{run}.txt" for run in ("v", "i"))
    voltage.rename(good_point / "spare")
    current.rename(voltage)
    (good_point / "spare").rename(current)
    code, found, output = figures(good_point, "ac_loop")
    assert code != 0 and not found and "not the injected 1 V" in output


def negate_current(text):
    lines = text.splitlines()
    rows = [line.split() for line in lines[1:]]
    return "\n".join([lines[0]] + [" ".join(row[:5] + [f"{-float(word):.10e}" for word in row[5:]]) for row in rows])


def test_reversed_branch_current_is_refused(good_point):
    path = good_point / "loop_0_i.txt"
    path.write_text(negate_current(path.read_text()))
    code, found, output = figures(good_point, "ac_loop")
    assert code != 0 and not found and "Ti starts with the wrong sign" in output


def test_wrong_loop_sign_is_refused(tmp_path):
    write_runs(tmp_path, "0", from_loop(lambda s: -crossover_loop(s)))
    write_points(tmp_path, "ac_loop", [("0", "cm=0.9 load=20k")])
    code, found, output = figures(tmp_path, "ac_loop")
    assert code != 0 and not found and "Tv starts with the wrong sign" in output


def test_a_loop_that_never_falls_through_0_db_is_refused(tmp_path):
    write_runs(tmp_path, "0", from_loop(lambda s: 2 + 0 * s))
    write_points(tmp_path, "ac_loop", [("0", "cm=0.9 load=20k")])
    code, found, output = figures(tmp_path, "ac_loop")
    assert code != 0 and not found and "never falls through 0 dB" in output


def test_a_point_the_deck_refused_gives_no_figure(good_point):
    write_points(good_point, "ac_loop", [("0", "cm=0.9 load=20k")], refusals=["OUT sits 0.4 V away from INP"])
    code, found, output = figures(good_point, "ac_loop")
    assert code != 0 and not found
    assert "ac_loop: refused, the deck refused: OUT sits 0.4 V away from INP" in output
    # the point's own reading is still printed
    assert "ac_loop: CM 0.9 V, load 20k Ohm, UGF" in output


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def shift_frequency(path, number):
    lines = path.read_text().splitlines()
    words = lines[number].split()
    lines[number] = " ".join([f"{float(words[0]) * 1.00001:.10e}"] + words[1:])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, reason", [
    (lambda folder: (folder / "loop_0_v.txt").unlink(), "No such file"),
    (lambda folder: (folder / "loop_0_i.txt").write_text(""), "holds nothing"),
    (lambda folder: replace_line(folder / "loop_0_i.txt", 1, " 1e-1 0 0 0 0 0"), "6 values for 7 columns"),
    (lambda folder: (folder / "loop_0_v.txt").write_text((folder / "loop_0_v.txt").read_text().replace(
        "e-01", "e-0l", 1)), "not a number"),
    (lambda folder: replace_line(folder / "loop_0_v.txt", 5, " 1.2e-1 nan 0 1 0 0 0"), "not finite"),
    (lambda folder: shift_frequency(folder / "loop_0_i.txt", 400), "frequency grids differ"),
    (lambda folder: (folder / "loop_0_i.txt").write_text(
        "\n".join((folder / "loop_0_i.txt").read_text().splitlines()[:-1]) + "\n"), "frequency grids differ"),
    (lambda folder: (folder / "loop_points.txt").unlink(), "loop_points.txt"),
    (lambda folder: write_points(folder, "ac_loop", [("0", "cm=0.9 load=20k")], done=False), "did not finish"),
    (lambda folder: write_points(folder, "ac_open", [("0", "cm=0.9 load=20k")]), "bench ac_loop"),
    (lambda folder: write_points(folder, "ac_loop", []), "lists no point"),
    (lambda folder: write_points(folder, "ac_loop", [("1", "cm=0.9 load=20k")]), "No such file"),
])
def test_a_missing_or_garbled_run_is_refused(good_point, damage, reason):
    damage(good_point)
    code, found, output = figures(good_point, "ac_loop")
    assert code != 0 and not found
    assert reason in output
    assert output.splitlines()[-1].startswith("ac_loop: refused, ")


def test_each_point_of_several_is_read(tmp_path):
    write_runs(tmp_path, "0", from_loop(crossover_loop))
    write_runs(tmp_path, "1", from_loop(plain_loop))
    write_points(tmp_path, "g2_loop", [("0", "out=0.1 load=1e12"), ("1", "out=0.9 load=1e12")])
    (tmp_path / "loop_1_i.txt").unlink()
    code, found, output = figures(tmp_path, "g2_loop")
    assert code != 0 and not found and "OUT 0.9 V, load 1e12 Ohm: loop_1_i.txt" in output


# the gain at 0.1 Hz

def test_open_loop_gain_is_the_combined_gain_at_the_lowest_frequency(tmp_path):
    write_runs(tmp_path, "0", peaking_parts, grid=[0.1])
    write_points(tmp_path, "ac_open", [("0", "cm=0.9 load=1e12")])
    code, found, output = figures(tmp_path, "ac_open")
    assert code == 0, output
    assert found["gain_db"] == pytest.approx(db(true_gain(*peaking_parts(0.1))), rel=1e-5)


# gain of two

GAIN2 = {"gm": 1e-3, "r1": 10e6, "c1": 31.8e-12, "rout": 500, "rdiv": 200e3, "cl": 2e-12}


def gain2_parts(hz, rl=None):
    """Forward gain from INP - INN to OUT with SENSE's divider in place, and the loop gain through the tap."""
    p, s = GAIN2, 2j * math.pi * hz
    stage = p["gm"] * p["r1"] / (1 + s * p["r1"] * p["c1"])
    load = 1 / (s * p["cl"] + (1 / rl if rl else 0) + 1 / p["rdiv"])
    forward = stage * load / (load + p["rout"])
    return forward, forward / 2


def test_gain_of_two_deck_on_a_divider_standin(tmp_path):
    run = run_deck(tmp_path, "g2_loop", (CASES / "gain2.spice").read_text())
    found = {}
    for rl in (None, 20e3):
        ugf = bisect(lambda hz: abs(gain2_parts(hz, rl)[1]) - 1, 1e5, 1e8)
        forward, loop = gain2_parts(ugf, rl)
        low, _ = gain2_parts(1e-3, rl)
        closed_low = abs(low / (1 + low / 2))
        bandwidth = bisect(lambda hz: abs(gain2_parts(hz, rl)[0] / (1 + gain2_parts(hz, rl)[1])) / closed_low
                           - 10 ** (-3 / 20), 1e5, 1e9)
        error = 100 * abs(closed_low / 2 - 1)
        found[rl] = (ugf, 180 + math.degrees(cmath.phase(loop)), bandwidth, error)
    assert run["ugf_min_mhz"] == pytest.approx(min(value[0] for value in found.values()) / 1e6, rel=1e-3)
    assert run["pm_min_deg"] == pytest.approx(min(value[1] for value in found.values()), abs=0.1)
    assert run["bw_min_mhz"] == pytest.approx(found[20e3][2] / 1e6, rel=0.01)
    assert run["gain_err_pct"] == pytest.approx(max(value[3] for value in found.values()), rel=0.01)
    # the divider loads SENSE, so the current run carries a current of its own
    assert "tap" in run.stdout and (tmp_path / "benches" / "loop_5_i.txt").is_file()


@pytest.mark.parametrize("cells", ["dead.spice", "wrong_ports.spice"])
def test_gain_of_two_deck_on_a_broken_buffer_passes_nothing(tmp_path, cells):
    run = run_deck(tmp_path, "g2_loop", (ROOT / "tests" / "cases" / "benches" / cells).read_text())
    assert run.failed
    assert not any(run.printed(name) for name in ("pm_min_deg", "ugf_min_mhz", "bw_min_mhz", "gain_err_pct"))
