"""Buffer testbenches run on behavioural stand-ins whose figures are worked out here by hand."""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
STANDIN = CASES / "kelrail.spice"
KIT_LIB = re.compile(r"(?im)^\.lib\s.*sky130\.lib\.spice.*\n")
FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b")
DECKS = ["ac_open", "ac_loop", "stability", "step", "offset", "cmrr", "psrr", "swing", "iq", "track", "startup", "slew"]
FIGURES = {
    "ac_open": ["gain_db"], "ac_loop": ["ugf_mhz", "pm_deg"], "stability": ["pm_min_deg", "loop_margin_db"],
    "step": ["settle_us"],
    "offset": ["vos_mv"], "cmrr": ["cmrr_db"], "psrr": ["psrr_db"], "swing": ["gap_high_mv", "gap_low_mv"],
    "iq": ["iq_ua"], "track": ["err_mv"], "startup": ["startup_us"], "slew": ["slew_min_vus"],
}
# limits of the specification rows, to judge what a dead buffer prints
PASSES = {
    "gain_db": lambda value: value >= 70, "ugf_mhz": lambda value: value >= 5, "pm_deg": lambda value: value >= 55,
    "pm_min_deg": lambda value: value >= 55, "settle_us": lambda value: value <= 1.5, "vos_mv": lambda value: abs(value) <= 9,
    "cmrr_db": lambda value: value >= 70, "psrr_db": lambda value: value >= 55, "gap_high_mv": lambda value: value <= 150,
    "gap_low_mv": lambda value: value <= 150, "iq_ua": lambda value: 0 < value <= 300, "err_mv": lambda value: value <= 3,
    "startup_us": lambda value: value <= 5, "slew_min_vus": lambda value: value >= 4,
    "loop_margin_db": lambda value: value <= -10,
}
# signoff runs ngspice with these, so the tests do too
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
LOAD_F = 2e-12
LEAK = 1e-4
# the loop decks' post, as signoff runs it after each deck; the op report has tests of its own below
POSTS = {bench["name"]: bench["post"] for bench in tomllib.loads((ROOT / "signoff" / "kelrail.toml").read_text())["bench"]
         if "loop_gain.py" in bench.get("post", "")}


# stand-in parameters

def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(text)
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2], 1)


def standin_defaults():
    found = {}
    for line in STANDIN.read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s{]\S*)", line):
                found[name] = spice_number(value)
    return found


def standin_text(**changes):
    text = STANDIN.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value!r}", text)
        assert count == 1, name
    return text


class Buffer:
    """Hand analysis of the stand-in, to first order in its small terms."""

    def __init__(self, vdd=1.8, **changes):
        self.p = standin_defaults() | changes
        self.vdd = vdd
        self.c1 = 1 / (2 * math.pi * self.p["gbw"])

    def gm(self, cm, load_current=0.0):
        p, cm = self.p, min(max(cm, 0.0), self.vdd)
        return 1 + p["kgm"] * (cm - p["vref"]) / p["vref"] + p["kload"] * 1e3 * abs(load_current)

    def follower(self, vin, load=None):
        """DC output of the unity-gain buffer, with load = 20 kOhm to mid-supply or None."""
        p, mid = self.p, self.vdd / 2

        def residue(out):
            current = (out - mid) / load if load else 0.0
            cm = (vin + out) / 2
            drive = self.gm(cm, current) * (vin - out - p["vos"] - p["kcm"] * (cm - p["vref"]))
            return p["vref"] + p["a0"] * (1 + LEAK) * drive - p["rout"] * current - out

        low, high = vin - 0.1, vin + 0.1
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if residue(middle) > 0 else (low, middle)
        out = (low + high) / 2
        return out, self.gm((vin + out) / 2, (out - mid) / load if load else 0.0)

    def forward(self, frequency, gm, load=None):
        """Input stage to output at AC, without the common-mode term."""
        p, s = self.p, 2j * math.pi * frequency
        stage = (1 + LEAK) * gm * p["a0"] / (1 + s * p["a0"] * self.c1)
        pole = 1 / (1 + s / (2 * math.pi * p["fp2"]))
        capacitor = 1 / (s * LOAD_F)
        impedance = capacitor if load is None else load * capacitor / (load + capacitor)
        return stage, pole, impedance / (impedance + p["rout"])

    def loop(self, frequency, gm, load=None):
        factors = self.forward(frequency, gm, load)
        gain = (1 + self.p["kcm"] / 2) * factors[0] * factors[1] * factors[2]
        return gain, math.degrees(sum(cmath.phase(factor) for factor in factors))

    def ugf_pm(self, gm, load=None):
        low, high = math.log(1e3), math.log(1e9)
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if abs(self.loop(math.exp(middle), gm, load)[0]) > 1 else (low, middle)
        frequency = math.exp(low)
        return frequency, 180 + self.loop(frequency, gm, load)[1]

    def input_offset(self, cm):
        """Input offset of the stand-in's drive at a clamped CM, with the terms near each rail."""
        p, cm = self.p, min(max(cm, 0.0), self.vdd)
        top = p["etop"] * math.exp(min((cm - self.vdd + 0.15) / p["eknee"], 5))
        bottom = p["ebot"] * math.exp(min((0.15 - cm) / p["eknee"], 5))
        return p["vos"] + p["kcm"] * (cm - p["vref"]) + top - bottom

    def dc_out(self, vin, load=None, shift=0.0):
        """DC output with INN = OUT - shift, through the slew limit, the rail windows and the output clip."""
        p, vdd, mid = self.p, self.vdd, self.vdd / 2

        def computed(out):
            current = (out - mid) / load if load else 0.0
            cm = (vin + out - shift) / 2
            drive = self.gm(cm, current) * (vin - out + shift - self.input_offset(cm))
            limited = min(max(drive, -self.slew_current(False)), self.slew_current(True)) + LEAK * drive
            n1 = p["vref"] + p["a0"] * limited
            if n1 > vdd:
                n1 = (limited + p["vref"] / p["a0"] + vdd) / (1 / p["a0"] + 1)
            elif n1 < 0:
                n1 = (limited + p["vref"] / p["a0"]) / (1 / p["a0"] + 1)
            clipped = min(max(n1, p["gap_low"]), vdd - p["gap_high"])
            m3 = clipped + 1e-3 * (n1 - clipped)
            return (m3 + p["rout"] * mid / load) / (1 + p["rout"] / load) if load else m3

        low, high = -0.5, vdd + 0.5
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if computed(middle) > middle else (low, middle)
        return (low + high) / 2

    def offset(self, vin, shift=0.0):
        """The offset bench's figure: OUT - INP less the feedback source."""
        return self.dc_out(vin, shift=shift) - vin - shift

    def servo_offset(self, vin):
        """INP - INN with a servo holding OUT at mid-supply, as the CMRR bench measures it."""
        p = self.p
        vd = p["vos"]
        for _ in range(50):
            cm = vin - vd / 2
            gm = self.gm(cm)
            vd = p["vos"] + p["kcm"] * (min(max(cm, 0), self.vdd) - p["vref"]) + (self.vdd / 2 - p["vref"]) / (p["a0"] * gm)
        return vd

    def slew_current(self, rising):
        return self.p["sr_rise" if rising else "sr_fall"] * 1e6 * self.c1

    def settle(self, step, rising, cm_final, band):
        """Slewing until the drive leaves its limit, then one closed-loop time constant per e-fold."""
        gm = self.gm(cm_final)
        knee = self.slew_current(rising) / gm
        rate = self.p["sr_rise" if rising else "sr_fall"] * 1e6
        tau = 1 / (2 * math.pi * self.p["gbw"] * gm)
        if step <= knee:
            return tau * math.log(step / band)
        return (step - knee) / rate + tau * math.log(knee / band)


# running a deck

class Run:
    """A deck's run and, where signoff runs a post after the deck, the post's. A post that exits non-zero
    voids the run's figures, as under signoff."""

    def __init__(self, deck, done, post=None):
        self.deck, self.stdout, self.returncode = deck, done.stdout + done.stderr, done.returncode
        printed = done.stdout
        if post is not None:
            self.stdout += post.stdout + post.stderr
            self.returncode = self.returncode or post.returncode
            printed = printed + post.stdout if post.returncode == 0 else ""
        self.figures = {}
        for name, value in FIGURE.findall(printed):
            self.figures.setdefault(name, []).append(value)

    @property
    def failed(self):
        return bool(self.returncode or ERROR.search(self.stdout))

    def __getitem__(self, name):
        assert not self.failed, f"{self.deck} failed:\n{self.stdout[-3000:]}"
        values = self.figures.get(name, [])
        assert len(values) == 1, f"{self.deck} printed {name} {len(values)} times:\n{self.stdout[-3000:]}"
        return float(values[0])

    def printed(self, name):
        return [float(value) if re.fullmatch(r"[-+\d.e]+", value) else math.nan for value in self.figures.get(name, [])]


def run_post(deck, folder):
    """The deck's post as signoff runs it: from the project's root, with SIGNOFF_DIR the run folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", "-e", "-o", "pipefail", "-c", POSTS[deck]], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def run_deck(folder, deck, cells=None, keep_kit=False, deck_text=None, blocks=None, **parameters):
    """Run a copy of the deck with cells/kelrail.spice (or the block files named in blocks) replaced, and with
    the parameters set before and after it, then the deck's post if it has one and the deck ran cleanly."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells").mkdir(exist_ok=True)
    (folder / "benches").mkdir(exist_ok=True)
    (folder / "init").mkdir(exist_ok=True)
    (folder / "init" / ".spiceinit").write_text(SPICEINIT)
    if cells is not None:
        (folder / "cells" / "kelrail.spice").write_text(cells)
    for name, text in (blocks or {}).items():
        (folder / "cells" / f"{name}.spice").write_text(text)
    text = (BENCHES / f"{deck}.sp").read_text() if deck_text is None else deck_text
    if not keep_kit:
        text = KIT_LIB.sub("", text)
    title, _, body = text.partition("\n")
    settings = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    body = re.sub(r"(?im)^\.end\s*$", settings.replace("\\", r"\\") + ".end", body)
    (folder / "benches" / f"{deck}.sp").write_text(f"{title}\n{settings}{body}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "init"))
    done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder / "benches", env=environment,
                          capture_output=True, text=True)
    post = None
    if deck in POSTS and not Run(deck, done).failed:
        post = run_post(deck, folder / "benches")
    return Run(deck, done, post)


@pytest.fixture
def bench(tmp_path):
    counter = iter(range(1000))

    def run(deck, cells=None, keep_kit=False, deck_text=None, **parameters):
        return run_deck(tmp_path / f"run{next(counter)}", deck, standin_text() if cells is None else cells,
                        keep_kit, deck_text, **parameters)

    return run


def cm_of(vdd, cmside, cmgap):
    return cmgap if cmside < 0 else vdd - cmgap if cmside > 0 else vdd / 2


# open-loop gain

@pytest.mark.parametrize("cmside", [-1, 0, 1])
def test_gain_follows_common_mode(bench, cmside):
    buffer, cm = Buffer(), cm_of(1.8, cmside, 0.1)
    _, gm = buffer.follower(cm)
    expected = 20 * math.log10(abs(buffer.loop(0.1, gm)[0]))
    assert bench("ac_open", cmside=cmside, cmgap=0.1)["gain_db"] == pytest.approx(expected, abs=0.02)


def test_gain_scales_with_a0(bench):
    buffer = Buffer(a0=3000)
    _, gm = buffer.follower(0.9)
    expected = 20 * math.log10(abs(buffer.loop(0.1, gm)[0]))
    assert bench("ac_open", cells=standin_text(a0=3000))["gain_db"] == pytest.approx(expected, abs=0.02)


# loop gain

@pytest.mark.parametrize("cmside", [-1, 1])
def test_ugf_and_pm_with_resistive_load(bench, cmside):
    buffer, cm = Buffer(), cm_of(1.8, cmside, 0.1)
    _, gm = buffer.follower(cm, load=20e3)
    ugf, pm = buffer.ugf_pm(gm, load=20e3)
    run = bench("ac_loop", cmside=cmside, cmgap=0.1)
    assert run["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert run["pm_deg"] == pytest.approx(pm, abs=0.3)


def test_pm_falls_with_a_lower_second_pole(bench):
    buffer = Buffer(fp2=8e6)
    _, gm = buffer.follower(0.9, load=20e3)
    ugf, pm = buffer.ugf_pm(gm, load=20e3)
    run = bench("ac_loop", cells=standin_text(fp2=8e6))
    assert run["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert run["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert pm < 55


def test_wrong_loop_sign_gives_no_figure(bench):
    swapped = standin_text().replace(".subckt kelrail inp inn out", ".subckt kelrail inn inp out")
    run = bench("ac_loop", cells=swapped)
    assert not run.printed("pm_deg") and not run.printed("ugf_mhz")


# stability over common mode and load

def worst_pm(buffer, vdd=1.8):
    points = [round(0.1 + 0.1 * index, 6) for index in range(int((vdd - 0.2) / 0.1 + 1e-6) + 1)]
    if vdd - 0.1 - points[-1] > 1e-6:
        points.append(vdd - 0.1)
    found = []
    for load in (None, 20e3):
        for cm in points:
            _, gm = buffer.follower(cm, load)
            found.append((buffer.ugf_pm(gm, load)[1], cm, load))
    return min(found)


def crossover_gain(buffer, gm, load=None):
    """Loop gain in dB where the stand-in's phase, which falls steadily, passes -180 degrees."""
    low, high = math.log(1e6), math.log(1e10)
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if buffer.loop(math.exp(middle), gm, load)[1] > -180 else (low, middle)
    return 20 * math.log10(abs(buffer.loop(math.exp(low), gm, load)[0]))


def worst_margin(buffer, vdd=1.8):
    """The stand-in's gain has no peak, so its loop margin is the worst gain at its phase crossover."""
    found = []
    for load in (None, 20e3):
        for cm in (0.1, vdd / 2, vdd - 0.1):
            _, gm = buffer.follower(cm, load)
            found.append((crossover_gain(buffer, gm, load), cm, load))
    return max(found)


@pytest.mark.parametrize("changes, where", [
    ({"kgm": 0.2, "kload": 0}, (1.7, None)),
    ({"kgm": -0.2, "kload": 20}, (0.1, 20e3)),
])
def test_stability_takes_worst_point(bench, changes, where):
    pm, cm, load = worst_pm(Buffer(**changes))
    assert (round(cm, 3), load) == where
    margin, cm, load = worst_margin(Buffer(**changes))
    assert (round(cm, 3), load) == where
    run = bench("stability", cells=standin_text(**changes))
    assert run["pm_min_deg"] == pytest.approx(pm, abs=0.3)
    assert run["loop_margin_db"] == pytest.approx(margin, abs=0.05)


def test_stability_adds_vdd_half_to_the_margin_points_off_the_grid(tmp_path):
    # at 1.62 V, VDD/2 is 0.81 V, off the 0.1 V grid: it joins the loop margin's points and no other figure
    changes = {"kgm": 0.2, "kload": 0}
    run = run_deck(tmp_path, "stability", standin_text(**changes), vdd=1.62)
    assert run["loop_margin_db"] == pytest.approx(worst_margin(Buffer(vdd=1.62, **changes), vdd=1.62)[0], abs=0.05)
    assert run["pm_min_deg"] == pytest.approx(worst_pm(Buffer(vdd=1.62, **changes), vdd=1.62)[0], abs=0.3)
    listed = (tmp_path / "benches" / "loop_points.txt").read_text()
    for load in ("1e12", "20k"):
        assert f"cm=0.81 load={load} for=margin\n" in listed
        assert f"cm=0.1 load={load} for=pm,margin\n" in listed and f"cm=1.52 load={load} for=pm,margin\n" in listed
    assert listed.count("margin\n") == 6 and listed.count("for=pm") == 2 * 16


# step settling

@pytest.mark.parametrize("rise, fall", [(1.0, 4.0), (4.0, 1.25)])
def test_settle_takes_worse_edge(bench, rise, fall):
    buffer = Buffer(vdd=1.62, sr_rise=rise, sr_fall=fall)
    rising = buffer.settle(1.0, True, 1.3, 1e-3)
    falling = buffer.settle(1.0, False, 0.3, 1e-3)
    run = bench("step", cells=standin_text(sr_rise=rise, sr_fall=fall), vdd=1.62)
    assert run["settle_us"] == pytest.approx(max(rising, falling) * 1e6, rel=0.1)


def test_settle_misses_unmoving_output(bench):
    run = bench("step", cells=(CASES / "dead.spice").read_text(), vdd=1.62)
    assert not run.printed("settle_us")


# offset and CMRR

def feedback_shift(cmside, cmgap):
    return 0.0 if cmside == 0 or cmgap > 1e-6 else (0.1 if cmside < 0 else -0.1)


@pytest.mark.parametrize("cmside, cmgap", [(0, 0.1), (-1, 0.0), (-1, 0.1), (1, 0.1), (1, 0.0)])
def test_offset_at_each_common_mode(bench, cmside, cmgap):
    cm = cm_of(1.8, cmside, cmgap)
    expected = Buffer().offset(cm, feedback_shift(cmside, cmgap)) * 1e3
    assert bench("offset", cmside=cmside, cmgap=cmgap)["vos_mv"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("vos", [-2.5e-3, 2.5e-3])
def test_offset_sign(bench, vos):
    expected = Buffer(vos=vos, kcm=0).offset(0.9) * 1e3
    value = bench("offset", cells=standin_text(vos=vos, kcm=0), cmside=0)["vos_mv"]
    assert value == pytest.approx(expected, abs=0.005)
    assert value == pytest.approx(-vos * 1e3, abs=0.01)


@pytest.mark.parametrize("cmside", [-1, 1])
def test_offset_at_the_rail_reads_both_signs(bench, cmside):
    # an offset that pushes OUT past the rail still reads in full, because OUT sits 0.1 V inside it
    shift = feedback_shift(cmside, 0)
    for vos in (-3e-3, 3e-3):
        value = bench("offset", cells=standin_text(vos=vos, kcm=0), cmside=cmside, cmgap=0)["vos_mv"]
        assert value == pytest.approx(Buffer(vos=vos, kcm=0).offset(cm_of(1.8, cmside, 0), shift) * 1e3, abs=0.005)
        assert value == pytest.approx(-vos * 1e3, abs=0.15)


def planted_deck(tmp_path):
    """benches/offset.sp with the deliberate -5 mV input source of tests/cases/benches/offset_minus_5mv.patch."""
    copy = tmp_path / "planted"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(BENCHES / "offset.sp", copy / "benches" / "offset.sp")
    done = subprocess.run(["patch", "-p1", "--quiet", "-i", str(CASES / "offset_minus_5mv.patch")], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (copy / "benches" / "offset.sp").read_text()


@pytest.mark.parametrize("cmgap", [0.0, 0.1])
def test_planted_input_offset_reads_negative_at_cm_0(bench, tmp_path, cmgap):
    clean = bench("offset", cmside=-1, cmgap=cmgap)["vos_mv"]
    planted = bench("offset", deck_text=planted_deck(tmp_path), cmside=-1, cmgap=cmgap)["vos_mv"]
    expected = Buffer().offset(cmgap - 5e-3, feedback_shift(-1, cmgap)) * 1e3 - 5
    assert planted == pytest.approx(expected, abs=0.01)
    assert planted - clean == pytest.approx(-5, abs=0.05)
    assert planted < -4


def kit_header(process="tt"):
    """The model files of one process corner, as the sign-off command's header lists them."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    files = [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    switches = "".join(f".param {name}={value}\n" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1)))
    return switches + "".join(f".include {kit / name}\n" for name in files)


def test_planted_input_offset_on_the_real_cells(tmp_path):
    runs = {}
    for name, deck_text in (("clean", (BENCHES / "offset.sp").read_text()), ("planted", planted_deck(tmp_path))):
        folder = tmp_path / name
        shutil.copytree(ROOT / "cells", folder / "cells")
        deck_text = KIT_LIB.sub(kit_header().replace("\\", r"\\"), deck_text)
        runs[name] = run_deck(folder, "offset", deck_text=deck_text, cmside=-1, cmgap=0)
    clean, planted = runs["clean"]["vos_mv"], runs["planted"]["vos_mv"]
    assert planted - clean == pytest.approx(-5, abs=0.1)
    assert planted < -4


def test_offset_refuses_a_missing_operating_point(bench):
    run = bench("offset", cells=(CASES / "no_dc_point.spice").read_text())
    assert "offset: refused, no operating point" in run.stdout
    assert not run.printed("vos_mv")


def test_offset_refuses_a_point_that_drifts(bench):
    # the drift source is off at the operating point (time 0) and moves the offset 1 mV/us in the transient
    drifting = standin_text().replace("* second pole", "bdrift vss drift i=1u*(time>1n)\ncdrift drift vss 1n\n"
                                      "rdrift drift vss 1g\n\n* second pole").replace(
        "+v(ps,vss))", "+v(ps,vss)+v(drift,vss))")
    run = bench("offset", cells=drifting)
    assert "offset: refused, the operating point is not a stable DC point" in run.stdout
    assert not run.printed("vos_mv")


@pytest.mark.parametrize("kcm", [0.5e-3, -0.1e-3])
def test_cmrr_from_offset_spread(bench, kcm):
    buffer = Buffer(kcm=kcm)
    offsets = [buffer.servo_offset(0.02 * index) for index in range(91)]
    expected = 20 * math.log10(1.8 / (max(offsets) - min(offsets)))
    assert bench("cmrr", cells=standin_text(kcm=kcm))["cmrr_db"] == pytest.approx(expected, abs=0.05)


# supply rejection

def psrr_expected(buffer, frequency):
    _, gm = buffer.follower(buffer.vdd / 2)
    stage, pole, output = buffer.forward(frequency, gm)
    forward = stage * pole * output
    s = 2j * math.pi * frequency * buffer.p["cps"]
    injected = s / (1 + s)
    return -20 * math.log10(abs(forward * injected / (1 + forward * (1 + buffer.p["kcm"] / 2))))


@pytest.mark.parametrize("cps", [15.9e-9, 1.59e-9])
def test_psrr_at_10_khz(bench, cps):
    expected = psrr_expected(Buffer(cps=cps), 10e3)
    assert bench("psrr", cells=standin_text(cps=cps))["psrr_db"] == pytest.approx(expected, abs=0.05)
    assert abs(expected - psrr_expected(Buffer(cps=cps), 1e3) + 20) < 0.5


# output swing

def swing_gap(buffer, rail, band=1.6e-3, load=20e3):
    """Distance from the rail of the output at which OUT - INP, searched in from the rail, is back within
    the band of its value at mid-supply."""
    vdd = buffer.vdd

    def outside(vin):
        return abs(buffer.dc_out(vin, load) - vin - reference) - band

    reference = buffer.dc_out(vdd / 2, load) - vdd / 2
    end = vdd if rail == "high" else 0.0
    inward = -1e-3 if rail == "high" else 1e-3
    if outside(end) <= 0:
        level = end
    else:
        level = end
        while outside(level + inward) > 0:
            level += inward
        near, far = level + inward, level
        for _ in range(60):
            middle = (near + far) / 2
            near, far = (near, middle) if outside(middle) > 0 else (middle, far)
        level = near
    out = buffer.dc_out(level, load)
    return (vdd - out if rail == "high" else out) * 1e3


def test_swing_gaps_at_the_output_clip(bench):
    buffer = Buffer(vdd=1.62)
    run = bench("swing", vdd=1.62)
    # the clip sits at 30 mV and 50 mV from the rails, and the 20 kOhm load adds about 19 mV across rout
    assert run["gap_high_mv"] == pytest.approx(swing_gap(buffer, "high"), abs=0.3)
    assert run["gap_low_mv"] == pytest.approx(swing_gap(buffer, "low"), abs=0.3)
    assert 45 < run["gap_high_mv"] < 55 and 65 < run["gap_low_mv"] < 75


@pytest.mark.parametrize("etop, ebot", [(2.6e-3, 1.0e-3), (1.0e-3, 2.6e-3)])
def test_swing_catches_an_error_that_grows_near_the_rail(bench, etop, ebot):
    # etop and ebot are the extra input offset 150 mV from VDD and from VSS; 2.6 mV there must fail
    buffer = Buffer(vdd=1.62, etop=etop, ebot=ebot, kcm=0)
    run = bench("swing", cells=standin_text(etop=etop, ebot=ebot, kcm=0), vdd=1.62)
    for rail, extra in (("high", etop), ("low", ebot)):
        expected = swing_gap(buffer, rail)
        # the ramp's lag of about 13 uV moves the exit by a few tenths of a millivolt on this slope
        assert run[f"gap_{rail}_mv"] == pytest.approx(expected, abs=0.5)
        assert (expected > 150) == (extra > 1.6e-3)


def test_swing_of_a_buffer_whose_offset_follows_common_mode(bench):
    # 20 mV of offset per volt of CM leaves the band 80 mV from mid-supply on either side
    buffer = Buffer(vdd=1.62, kcm=0.02)
    run = bench("swing", cells=standin_text(kcm=0.02), vdd=1.62)
    for rail in ("high", "low"):
        assert run[f"gap_{rail}_mv"] == pytest.approx(swing_gap(buffer, rail), abs=1)
        assert run[f"gap_{rail}_mv"] == pytest.approx(810 - 80, abs=5)


# quiescent current

def test_iq_excludes_bias_current(bench):
    assert bench("iq", cells=standin_text(iq=87.6e-6))["iq_ua"] == pytest.approx(87.6, abs=0.05)


# tracking

def tracking_error(buffer, low, high, period):
    p, slope = buffer.p, 2 * (high - low) / period
    errors = []
    for level, sign in ((high, -1), (low, 1)):
        gm = buffer.gm(level)
        gain = p["a0"] * gm * (1 + LEAK)
        static = (p["vref"] - level - gain * (p["vos"] + p["kcm"] * (level - p["vref"]))) / (1 + gain)
        errors.append(abs(static + sign * slope / (2 * math.pi * p["gbw"] * gm)))
    return max(errors)


@pytest.mark.parametrize("vos", [1.5e-3, -1.5e-3])
def test_track_worst_error(bench, vos):
    expected = tracking_error(Buffer(vos=vos), 0.1, 1.7, 100e-6) * 1e3
    assert bench("track", cells=standin_text(vos=vos))["err_mv"] == pytest.approx(expected, rel=0.03)


# start-up

def startup_expected(buffer, cmside, cmgap):
    """Time after the 10 us ramp until OUT is within 1 mV of INP and every bias line within 1% of its end value."""
    p, ramp = buffer.p, 10e-6
    lag = buffer.vdd / ramp * p["tsu"] * (1 - math.exp(-ramp / p["tsu"]))
    enabled = p["tsu"] * math.log(lag / p["dsu"]) if lag > p["dsu"] else -ramp
    target = cm_of(buffer.vdd, cmside, cmgap)
    output = enabled + buffer.settle(target - p["gap_low"], True, target, 1e-3) if enabled > 0 else -ramp
    reference = p["tref"] * math.log(p["tref"] * (1 - math.exp(-ramp / p["tref"])) / (0.01 * ramp))
    # the lines that follow VDD at once enter their band at 99% of the ramp
    return max(output, reference, -0.01 * ramp)


@pytest.mark.parametrize("cmside", [-1, 0, 1])
def test_startup_after_delayed_enable(bench, cmside):
    changes = {"tsu": 2e-6, "vos": 0, "kcm": 0}
    expected = startup_expected(Buffer(**changes), cmside, 0.1) * 1e6
    run = bench("startup", cells=standin_text(**changes), cmside=cmside, cmgap=0.1)
    assert run["startup_us"] == pytest.approx(expected, abs=0.12)
    assert expected > 4


@pytest.mark.parametrize("tsu, tref", [(2e-6, 1e-6), (1e-9, 1e-6), (2e-6, 3e-6)])
def test_startup_takes_the_later_of_output_and_vref(bench, tsu, tref):
    changes = {"tsu": tsu, "tref": tref, "vos": 0, "kcm": 0}
    expected = startup_expected(Buffer(**changes), 0, 0.1) * 1e6
    run = bench("startup", cells=standin_text(**changes), cmside=0, cmgap=0.1)
    assert run["startup_us"] == pytest.approx(expected, abs=0.12)


def test_startup_before_the_ramp_ends_reads_negative(bench):
    # OUT follows its fixed input during the ramp (with the supply injection, 2.9 mV there, taken out); the
    # bias lines reach 99% of their end values 0.1 us early
    run = bench("startup", cells=standin_text(cps=1e-15), cmside=-1, cmgap=0.1)
    assert run["startup_us"] == pytest.approx(-0.1, abs=0.02)


def test_startup_output_never_settling_gives_no_figure(bench):
    run = bench("startup", cells=standin_text(tsu=2e-6, dsu=-1), cmside=0)
    assert not run.printed("startup_us")
    assert "startup: OUT ends" in run.stdout


def test_startup_vref_never_settling_gives_no_figure(bench):
    run = bench("startup", cells=standin_text(tref=30e-6, vos=0, kcm=0), cmside=0)
    assert not run.printed("startup_us")
    assert "startup: vref ends" in run.stdout


def test_startup_long_run_settles_a_slow_vref(bench):
    changes = {"tref": 30e-6, "vos": 0, "kcm": 0}
    run = bench("startup", cells=standin_text(**changes), cmside=0, runend="200u", maxstep="100n")
    assert run["startup_us"] == pytest.approx(startup_expected(Buffer(**changes), 0, 0.1) * 1e6, abs=0.5)


# slew

@pytest.mark.parametrize("rise, fall", [(2.0, 5.0), (6.0, 3.0)])
def test_slew_takes_the_slower_edge(bench, rise, fall):
    run = bench("slew", cells=standin_text(sr_rise=rise, sr_fall=fall), vdd=1.62)
    assert run["slew_min_vus"] == pytest.approx(min(rise, fall), rel=0.01)


def test_slew_misses_an_edge_that_stops_short(bench):
    # a clip 0.5 V under VDD stops the rising edge at 1.12 V of the 1.52 V the input asks for
    run = bench("slew", cells=standin_text(gap_high=0.5), vdd=1.62)
    assert not run.printed("slew_min_vus")
    assert "slew: OUT moves" in run.stdout


# input gm against common mode

GM_BLOCKS = ("bias", "input_core", "summing", "output_stage")


def gm_blocks(**changes):
    blocks = {name: (CASES / "gm" / f"{name}.spice").read_text() for name in GM_BLOCKS}
    for name, value in changes.items():
        blocks["input_core"], count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value!r}", blocks["input_core"])
        assert count == 1, name
    return blocks


def gm_expected(vdd=1.8, gm0=100e-6, kgm1=0.1, kgm2=0.0, itail=10e-6):
    points = [min(0.02 * index, vdd) for index in range(int(vdd / 0.02 + 0.5) + 1)]
    values = [gm0 * (1 + kgm1 * (cm - 0.9) + kgm2 * (cm - 0.9) ** 2) for cm in points]
    mean = sum(values) / len(values)
    return {"gm_dev_pct": 100 * max(abs(value / mean - 1) for value in values), "gm_mean_us": 1e6 * mean,
            "gm_min_us": 1e6 * min(values), "gm_max_us": 1e6 * max(values),
            "in_tail_ua_cm0p1": 1e6 * itail * (1 - 0.1 / vdd)}


@pytest.mark.parametrize("changes", [{"kgm1": 0.1, "kgm2": 0.05}, {"kgm1": -0.1, "kgm2": 0.05},
                                     {"gm0": 200e-6, "kgm1": 0.1, "kgm2": 0.05}])
def test_gm_sweep_known_curve(tmp_path, changes):
    # the worst point sits at CM 0 for a falling curve and at VDD for a rising one, and they differ
    run = run_deck(tmp_path, "gm_sweep", blocks=gm_blocks(**changes))
    expected = gm_expected(**changes)
    assert run["gm_dev_pct"] == pytest.approx(expected["gm_dev_pct"], abs=0.02)
    for name in ("gm_mean_us", "gm_min_us", "gm_max_us", "in_tail_ua_cm0p1"):
        assert run[name] == pytest.approx(expected[name], rel=2e-3), name


def test_gm_sweep_points_follow_the_supply(tmp_path):
    run = run_deck(tmp_path, "gm_sweep", blocks=gm_blocks(kgm2=0.2), vdd=1.62)
    expected = gm_expected(vdd=1.62, kgm2=0.2)
    assert run["gm_dev_pct"] == pytest.approx(expected["gm_dev_pct"], abs=0.02)
    assert run["in_tail_ua_cm0p1"] == pytest.approx(expected["in_tail_ua_cm0p1"], rel=2e-3)
    assert len((tmp_path / "benches" / "gm_sweep.txt").read_text().splitlines()) == 82


def test_gm_sweep_writes_what_the_plot_reads(tmp_path):
    run = run_deck(tmp_path, "gm_sweep", blocks=gm_blocks(kgm1=-0.1))
    import plot_gm_sweep
    cm, gm, n_pair, p_pair = plot_gm_sweep.load(tmp_path / "benches" / "gm_sweep.txt")
    assert len(cm) == 91 and cm[0] == 0 and cm[-1] == pytest.approx(1.8)
    assert plot_gm_sweep.flatness(gm)[1] == pytest.approx(run["gm_dev_pct"], rel=1e-4)
    assert n_pair[0] == pytest.approx(10, rel=1e-3) and p_pair[-1] == pytest.approx(10, rel=1e-3)


def test_gm_sweep_catches_a_swapped_folding_current(tmp_path):
    # the P pair's currents into PDP and PDN exchanged: its gm counts negative and total gm falls below zero
    blocks = gm_blocks()
    blocks["input_core"] = blocks["input_core"].replace("bpdp VDD PDP", "bpdp VDD PDX").replace(
        "bpdn VDD PDN", "bpdn VDD PDP").replace("bpdp VDD PDX", "bpdp VDD PDN")
    run = run_deck(tmp_path, "gm_sweep", blocks=blocks)
    assert not run.printed("gm_dev_pct")
    assert "gm_sweep: gm is not positive" in run.stdout


def test_gm_sweep_refuses_a_point_without_operating_point(tmp_path):
    # above CM 1.2 V a node of the core has no solution; the downward leg passes, the upward one stops there
    blocks = gm_blocks()
    blocks["input_core"] = blocks["input_core"].replace(
        ".ends input_core",
        "rnever never VSS 1k\nbnever VSS never i=u(v(cm,VSS)-1.2)*1m*(v(never,VSS)*v(never,VSS)+1)\n.ends input_core")
    run = run_deck(tmp_path, "gm_sweep", blocks=blocks)
    assert not run.printed("gm_dev_pct")
    assert "gm_sweep: refused, no operating point at CM 1.22 V" in run.stdout


@pytest.mark.parametrize("missing", GM_BLOCKS)
def test_gm_sweep_needs_every_block(tmp_path, missing):
    blocks = gm_blocks()
    del blocks[missing]
    run = run_deck(tmp_path, "gm_sweep", blocks=blocks)
    assert run.failed and not run.printed("gm_dev_pct")


def test_gm_sweep_includes_each_block_on_a_line_of_its_own():
    includes = re.findall(r"(?m)^\.include\s+(\S+)\s*$", (BENCHES / "gm_sweep.sp").read_text())
    assert includes == [f"../cells/{name}.spice" for name in GM_BLOCKS]


# parameters reach the decks

def test_row_parameters_override_deck_defaults(bench):
    low = bench("offset", cmside=-1, cmgap=0.3)["vos_mv"]
    assert low == pytest.approx(Buffer().offset(0.3) * 1e3, abs=0.005)
    assert low != pytest.approx(Buffer().offset(0.9) * 1e3, abs=0.05)


# broken buffers

@pytest.mark.parametrize("deck", DECKS)
def test_missing_buffer_fails(deck, tmp_path):
    run = run_deck(tmp_path / "missing", deck)
    assert run.failed
    assert not any(run.figures.get(name) for name in FIGURES[deck])


@pytest.mark.parametrize("deck", DECKS)
def test_wrong_ports_fail(bench, deck):
    run = bench(deck, cells=(CASES / "wrong_ports.spice").read_text())
    assert run.failed
    assert not any(run.figures.get(name) for name in FIGURES[deck])


@pytest.mark.parametrize("deck", DECKS)
def test_dead_buffer_passes_nothing(bench, deck):
    run = bench(deck, cells=(CASES / "dead.spice").read_text(), vdd=1.8, cmside=0, cmgap=0.1)
    for name in FIGURES[deck]:
        values = run.printed(name)
        assert not values or not all(math.isfinite(value) and PASSES[name](value) for value in values), (name, values)


# every figure once

@pytest.mark.parametrize("deck", DECKS)
def test_each_figure_printed_once(bench, deck):
    run = bench(deck, vdd=1.8, cmside=0, cmgap=0.1)
    for name in FIGURES[deck]:
        assert math.isfinite(run[name])


# operating-point report

sys.path.insert(0, str(BENCHES))
import op_report  # noqa: E402

OP_EXEMPT = CASES / "op_exempt.toml"


def report_lines(folder, *arguments, exempt=OP_EXEMPT):
    done = subprocess.run([sys.executable, str(BENCHES / "op_report.py"), str(folder), "--exempt", str(exempt),
                           *arguments], capture_output=True, text=True)
    return done.returncode, dict(FIGURE.findall(done.stdout)), done.stderr


def exempt_file(folder, **replacements):
    text = OP_EXEMPT.read_text()
    for old, new in replacements.values():
        assert old in text, old
        text = text.replace(old, new)
    path = folder / "exempt.toml"
    path.write_text(text)
    return path


@pytest.fixture
def op_folder(tmp_path):
    for name in ("op_low.txt", "op_high.txt"):
        shutil.copy(CASES / f"op_show_{name[3:-4]}.txt", tmp_path / name)
    shutil.copy(CASES / "op_names.txt", tmp_path / "op_names.txt")
    return tmp_path


def test_op_report_known_answers(op_folder):
    code, figures, _ = report_lines(op_folder)
    assert code == 0
    # low: the clamp carries 2.05 uA, so xmntail1 must saturate and is worst (35.3708 - 168.509 mV)
    assert float(figures["sat_margin_low_mv"]) == pytest.approx(35.3708 - 168.509, abs=0.05)
    # high: xmptail2 is worst (90.5 - 105.561 mV); it is exempt beside the low rail only
    assert float(figures["sat_margin_high_mv"]) == pytest.approx(90.5 - 105.561, abs=0.05)
    assert float(figures["sat_margin_mv"]) == pytest.approx(35.3708 - 168.509, abs=0.05)
    assert float(figures["ptail_low_ua"]) == pytest.approx(2 * 3.63652, abs=1e-4)
    assert float(figures["prep_low_ua"]) == pytest.approx(2.04937, abs=1e-4)
    assert float(figures["ntail_high_ua"]) == pytest.approx(5.48576, abs=1e-4)
    assert float(figures["psw_high_ua"]) == pytest.approx(1.76129e-9, rel=1e-3)


def test_op_report_clamp_exempt_only_while_idle(op_folder):
    idle = exempt_file(op_folder, clamp=("idle_below_ua = 1", "idle_below_ua = 5"))
    code, figures, _ = report_lines(op_folder, exempt=idle)
    assert code == 0
    # xmntail1 leaves the table at both CMs: low is now xmprep1, and high (xmptail2) is the worst of the two
    assert float(figures["sat_margin_low_mv"]) == pytest.approx(459.358 - 105.622, abs=0.05)
    assert float(figures["sat_margin_mv"]) == pytest.approx(90.5 - 105.561, abs=0.05)


@pytest.mark.parametrize("rail, high", [('low = ["xdut.xmptail1"]\nhigh = ["xdut.xmptail2"]', 459.358 - 105.622),
                                        ('low = ["xdut.xmptail2"]\nhigh = ["xdut.xmptail1"]', 90.5 - 105.561)])
def test_op_report_rail_device_exempt_at_its_own_rail_only(op_folder, rail, high):
    table = exempt_file(op_folder, rail=('low = ["xdut.xmptail2"]\nhigh = ["xdut.xmptail1"]', rail))
    code, figures, _ = report_lines(op_folder, exempt=table)
    assert code == 0
    assert float(figures["sat_margin_high_mv"]) == pytest.approx(high, abs=0.05)


def test_op_report_exempts_exact_names_only(op_folder):
    # xmptail1 in the triode list leaves xmptail2, which shares its prefix, in the table
    table = exempt_file(op_folder, triode=('"xdut.xmpsw1" = "switch"', '"xdut.xmpsw1" = "switch"\n"xdut.xmptail1" = "x"'))
    code, figures, _ = report_lines(op_folder, exempt=table)
    assert code == 0
    assert float(figures["sat_margin_high_mv"]) == pytest.approx(90.5 - 105.561, abs=0.05)


@pytest.mark.parametrize("old, new", [
    ('"xdut.xmpsw1" = "switch"', '"xdut.xmpsw" = "switch"'),
    ('high = ["xdut.xmptail1"]', 'high = ["xdut.xmptail9"]'),
    ('shunt = "xdut.xmnload1"', 'shunt = "xdut.xmnload2"'),
    ("[rail]", "[rails]"),
    ("idle_below_ua = 1", "idle_below_ua = one"),
    ('ntail = "xmntail[0-9]+"', 'ntail = "xmnbias[0-9]+"'),
])
def test_op_report_rejects_a_bad_exemption_table(op_folder, old, new):
    code, figures, error = report_lines(op_folder, exempt=exempt_file(op_folder, change=(old, new)))
    assert code != 0 and not figures and error


def test_op_report_needs_its_exemption_table(op_folder):
    code, figures, error = report_lines(op_folder, exempt=op_folder / "none.toml")
    assert code != 0 and not figures and "none.toml" in error


@pytest.mark.parametrize("damage", [
    lambda text: "",
    lambda text: text.replace("0.0353708", "0.03537.08"),
    lambda text: text.replace("             0.0353708", ""),
    lambda text: re.sub(r"(?m)^\s*vdsat.*\n", "", text),
    lambda text: text.replace("xmntail1", "xmnbias1"),
    lambda text: text.replace("      model", "      modal"),
])
def test_op_report_rejects_garbled_input(op_folder, damage):
    path = op_folder / "op_low.txt"
    path.write_text(damage(path.read_text()))
    code, figures, error = report_lines(op_folder)
    assert code != 0 and not figures and error


def test_op_report_needs_both_files(op_folder):
    (op_folder / "op_high.txt").unlink()
    code, _, error = report_lines(op_folder)
    assert code != 0 and "missing" in error


def cut_column(model, vds):
    return {"device": ("m." + model)[:21], "model": model[:21], "id": 1e-6, "vds": vds, "vdsat": 0.1}


def plain_exempt(triode=(), clamp=("xdut.xmntail1",), shunt="xdut.xmntail1", low=(), high=()):
    return {"triode": {name: "" for name in triode}, "clamp": {"devices": list(clamp), "shunt": shunt, "idle_below": 0.0},
            "rail": {"low": list(low), "high": list(high)},
            "currents": {group: re.compile(f"{group}[0-9]+") for group in ("xmptail", "xmpsw", "xmntail")}}


def test_op_cut_names_stand_for_their_whole_names():
    whole = [f"m.xdut.xcore.xmprepsteer{index}.msky130_fd_pr__pfet_01v8" for index in (1, 2)]
    columns = [cut_column("xdut.xcore.xmprepsteer1:plowvt_model", 0.5), cut_column("xdut.xcore.xmprepsteer2:plowvt_model", 0.3)]
    devices = op_report.resolve(columns, whole)
    assert [candidates for candidates, _ in devices] == [("xdut.xcore.xmprepsteer1", "xdut.xcore.xmprepsteer2")] * 2
    others = [((f"xdut.{group}",), columns[0] | {"vds": 0.9}) for group in ("xmptail1", "xmpsw1", "xmntail1")]
    rows, (least, device), _ = op_report.summarise(devices + others, plain_exempt(triode=["xdut.xmpsw1"]), "low")
    assert least == pytest.approx(0.2) and "(or 1 alike)" in device


@pytest.mark.parametrize("columns, whole", [
    ([cut_column("xdut.xcore.xmprepsteer1:p", 0.5)], ["m.xdut.xcore.xmprepsteer1.m", "m.xdut.xcore.xmprepsteer2.m"]),
    ([cut_column("xdut.xcore.xmprepsteer1:p", 0.5)], []),
])
def test_op_cut_names_must_add_up(columns, whole):
    with pytest.raises(op_report.ReportError):
        op_report.resolve(columns, whole)


def test_op_cut_names_must_share_an_exemption():
    values = {"id": 1e-6, "vds": 0.5, "vdsat": 0.1}
    devices = [(("xdut.xmptail1",), values), (("xdut.xmpsw1",), values), (("xdut.xmntail1",), values),
               (("xdut.xmprepsteer1", "xdut.xmprepsteer2"), values), (("xdut.xmprepsteer1", "xdut.xmprepsteer2"), values)]
    with pytest.raises(op_report.ReportError):
        op_report.summarise(devices, plain_exempt(triode=["xdut.xmprepsteer1"]), "low")


def test_op_bench_on_kit_devices(tmp_path):
    run = run_deck(tmp_path, "op", (CASES / "op" / "kelrail.spice").read_text(), keep_kit=True, vdd=1.62)
    assert not run.failed, run.stdout[-3000:]
    table = tmp_path / "exempt.toml"
    table.write_text(OP_EXEMPT.read_text().replace("xdut.xmpsw1", "xdut.xcore.xmpsw1").replace(
        'devices = ["xdut.xmntail1"]\nshunt = "xdut.xmnload1"', 'devices = []\nshunt = "xdut.xcore.xmntail1"').replace(
        'low = ["xdut.xmptail2"]\nhigh = ["xdut.xmptail1"]', "low = []\nhigh = []"))
    code, figures, error = report_lines(tmp_path / "benches", exempt=table)
    assert code == 0, error
    assert float(figures["sat_margin_low_mv"]) < -50
    assert float(figures["sat_margin_high_mv"]) > 100
    assert float(figures["sat_margin_mv"]) == float(figures["sat_margin_low_mv"])
    for group, current in (("ptail", 7.0), ("prep", 2.0), ("psw", 1.0), ("ntail", 5.0)):
        for side in ("low", "high"):
            assert float(figures[f"{group}_{side}_ua"]) == pytest.approx(current, abs=0.01)


def test_op_bench_refuses_a_missing_operating_point(tmp_path):
    run = run_deck(tmp_path, "op", (CASES / "no_dc_point.spice").read_text())
    assert "op: refused, no operating point at CM 0.1 V" in run.stdout
    assert not (tmp_path / "benches" / "op_low.txt").exists()


def test_op_exemption_table_of_the_cells_reads():
    exempt = op_report.load_exempt(BENCHES / "op_exempt.toml")
    assert exempt["triode"] and exempt["rail"]["low"] and exempt["rail"]["high"]
    assert not set(exempt["rail"]["low"]) & set(exempt["rail"]["high"])


# offset weights by device group

import offset_groups  # noqa: E402


@pytest.fixture
def group_project(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    shutil.copy(CASES / "groups" / "kelrail.spice", tmp_path / "cells" / "kelrail.spice")
    shutil.copy(BENCHES / "offset.sp", tmp_path / "benches" / "offset.sp")
    return tmp_path


def test_offset_group_weights(group_project):
    pairs = ["cells/kelrail.spice:xin1", "cells/kelrail.spice:xin2", "load=cells/kelrail.spice:xload1"]
    base, rows = offset_groups.weights(pairs, group_project, group_project / "runs", keep_kit=False)
    # OUT - INP: the stand-in's 1.5 mV input offset, less what 1e4 of gain leaves
    assert base == pytest.approx(-1.5, abs=1e-3)
    assert [round(row[4], 3) for row in rows] == [1.0, -1.0, 0.25]
    assert rows[2][0] == "load"
    assert "| load | cells/kelrail.spice | xload1 |" in offset_groups.table(base, rows)
    assert "xin1_xin1_step" not in (group_project / "cells" / "kelrail.spice").read_text()


@pytest.mark.parametrize("pair", ["cells/kelrail.spice:xin9", "cells/other.spice:xin1", "xin1", "cells/kelrail.spice:"])
def test_offset_groups_rejects_bad_pairs(group_project, pair):
    with pytest.raises(offset_groups.GroupError):
        offset_groups.weights([pair], group_project, group_project / "runs", keep_kit=False)


def test_offset_groups_fails_on_a_broken_deck(group_project):
    (group_project / "cells" / "kelrail.spice").write_text((CASES / "wrong_ports.spice").read_text())
    with pytest.raises(offset_groups.GroupError):
        offset_groups.weights(["cells/kelrail.spice:rout"], group_project, group_project / "runs", keep_kit=False)


def off_case(current):
    on = {"id": 1e-6, "vds": 0.5, "vdsat": 0.1}
    devices = [((f"xdut.{name}",), dict(on)) for name in ("xmptail1", "xmpsw1", "xmntail1")]
    devices.append((("xdut.xmnidle",), {"id": current, "vds": 0.01, "vdsat": 0.05}))
    return devices


@pytest.mark.parametrize("current, least", [(1e-12, 0.4), (1e-6, -0.04)])
def test_op_off_devices_need_not_saturate(current, least):
    _, (margin, _), _ = op_report.summarise(off_case(current), plain_exempt(triode=["xdut.xmpsw1"]), "low",
                                            off_below=1e-9)
    assert margin == pytest.approx(least)


def test_op_off_threshold_defaults_to_none():
    _, (margin, _), _ = op_report.summarise(off_case(1e-12), plain_exempt(triode=["xdut.xmpsw1"]), "low")
    assert margin == pytest.approx(-0.04)


# operating point of a block simulated as extracted

DRAWN = CASES / "op" / "drawn"


def test_op_drawn_devices_take_their_schematic_names():
    names = op_report.drawn_names((DRAWN / "cells.spice").read_text(), DRAWN)
    assert names["x0"] == names["x1"] == names["x3"] == ("xmpa1", "xmpa2")
    assert names["x4"] == ("xmpb1",)
    assert names["x5"] == ("xmnwd",) and names["x6"] == ("xmnwm",)
    assert names["x7"] == ()


def test_op_drawn_devices_are_renamed_in_the_table():
    names = op_report.drawn_names((DRAWN / "cells.spice").read_text(), DRAWN)
    values = {"id": 1e-6, "vds": 0.3, "vdsat": 0.1}
    devices = [(("xdut.xcore.x1",), values), (("xdut.xcore.x7",), values), (("xdut.xsum.xmcpl",), values)]
    renamed = op_report.rename_drawn(devices, names)
    assert [candidates for candidates, _ in renamed] == [
        ("xdut.xcore.xmpa1", "xdut.xcore.xmpa2"), ("xdut.xcore.x7 (dummy)",), ("xdut.xsum.xmcpl",)]


def test_op_drawn_device_with_no_schematic_match_fails():
    text = (DRAWN / "cells.spice").read_text().replace("X4 OUTP INN TAIL", "X4 OUTP INP TAIL")
    with pytest.raises(op_report.ReportError, match="matches no schematic device"):
        op_report.drawn_names(text, DRAWN)


def test_op_two_drawn_blocks_fail():
    text = (DRAWN / "cells.spice").read_text()
    with pytest.raises(op_report.ReportError, match="extracted blocks"):
        op_report.drawn_names(text + text.replace("core", "core2"), DRAWN)


def test_op_drawn_block_without_schematic_fails(tmp_path):
    with pytest.raises(op_report.ReportError, match="schematic"):
        op_report.drawn_names((DRAWN / "cells.spice").read_text(), tmp_path)


def test_op_schematic_run_has_no_drawn_names():
    assert op_report.drawn_names((DRAWN / "core.spice").read_text(), DRAWN) == {}
