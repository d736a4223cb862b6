"""Buffer testbenches run on behavioural stand-ins whose figures are worked out here by hand."""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
STANDIN = CASES / "kelrail.spice"
KIT_LIB = re.compile(r"(?im)^\.lib\s.*sky130\.lib\.spice.*\n")
FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b")
DECKS = ["ac_open", "ac_loop", "stability", "step", "offset", "cmrr", "psrr", "swing", "iq", "track", "startup"]
FIGURES = {
    "ac_open": ["gain_db"], "ac_loop": ["ugf_mhz", "pm_deg"], "stability": ["pm_min_deg"], "step": ["settle_us"],
    "offset": ["vos_mv"], "cmrr": ["cmrr_db"], "psrr": ["psrr_db"], "swing": ["gap_high_mv", "gap_low_mv"],
    "iq": ["iq_ua"], "track": ["err_mv"], "startup": ["startup_us"],
}
# limits of the specification rows, to judge what a dead buffer prints
PASSES = {
    "gain_db": lambda value: value >= 70, "ugf_mhz": lambda value: value >= 5, "pm_deg": lambda value: value >= 55,
    "pm_min_deg": lambda value: value >= 55, "settle_us": lambda value: value <= 1.5, "vos_mv": lambda value: abs(value) <= 9,
    "cmrr_db": lambda value: value >= 70, "psrr_db": lambda value: value >= 55, "gap_high_mv": lambda value: value <= 150,
    "gap_low_mv": lambda value: value <= 150, "iq_ua": lambda value: 0 < value <= 300, "err_mv": lambda value: value <= 3,
    "startup_us": lambda value: value <= 5,
}
# signoff runs ngspice with these, so the tests do too
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
LOAD_F = 2e-12
LEAK = 1e-4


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

    def offset(self, vin):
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
    def __init__(self, deck, done):
        self.deck, self.stdout, self.returncode = deck, done.stdout + done.stderr, done.returncode
        self.figures = {}
        for name, value in FIGURE.findall(done.stdout):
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


def run_deck(folder, deck, cells=None, keep_kit=False, **parameters):
    """Run a copy of the deck with cells/kelrail.spice replaced, and with the parameters set before and after it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells").mkdir(exist_ok=True)
    (folder / "benches").mkdir(exist_ok=True)
    (folder / "init").mkdir(exist_ok=True)
    (folder / "init" / ".spiceinit").write_text(SPICEINIT)
    if cells is not None:
        (folder / "cells" / "kelrail.spice").write_text(cells)
    text = (BENCHES / f"{deck}.sp").read_text()
    if not keep_kit:
        text = KIT_LIB.sub("", text)
    title, _, body = text.partition("\n")
    settings = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    body = re.sub(r"(?im)^\.end\s*$", settings.replace("\\", r"\\") + ".end", body)
    (folder / "benches" / f"{deck}.sp").write_text(f"{title}\n{settings}{body}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "init"))
    done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder / "benches", env=environment,
                          capture_output=True, text=True)
    return Run(deck, done)


@pytest.fixture
def bench(tmp_path):
    counter = iter(range(1000))

    def run(deck, cells=None, keep_kit=False, **parameters):
        return run_deck(tmp_path / f"run{next(counter)}", deck, standin_text() if cells is None else cells,
                        keep_kit, **parameters)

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


@pytest.mark.parametrize("changes, where", [
    ({"kgm": 0.2, "kload": 0}, (1.7, None)),
    ({"kgm": -0.2, "kload": 20}, (0.1, 20e3)),
])
def test_stability_takes_worst_point(bench, changes, where):
    pm, cm, load = worst_pm(Buffer(**changes))
    assert (round(cm, 3), load) == where
    assert bench("stability", cells=standin_text(**changes))["pm_min_deg"] == pytest.approx(pm, abs=0.3)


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

@pytest.mark.parametrize("cmside, cmgap", [(0, 0.1), (-1, 0.0), (-1, 0.1), (1, 0.1), (1, 0.0)])
def test_offset_at_each_common_mode(bench, cmside, cmgap):
    cm = cm_of(1.8, cmside, cmgap)
    expected = Buffer().offset(cm) * 1e3
    assert bench("offset", cmside=cmside, cmgap=cmgap)["vos_mv"] == pytest.approx(expected, abs=0.005)


def test_offset_sign(bench):
    expected = Buffer(vos=-2.5e-3).offset(0.9) * 1e3
    value = bench("offset", cells=standin_text(vos=-2.5e-3), cmside=0)["vos_mv"]
    assert value == pytest.approx(expected, abs=0.005) and value < 0


@pytest.mark.parametrize("kcm", [0.5e-3, -0.1e-3])
def test_cmrr_from_offset_spread(bench, kcm):
    buffer = Buffer(kcm=kcm)
    offsets = [buffer.offset(0.02 * index) for index in range(91)]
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

def test_swing_gaps(bench):
    buffer = Buffer(vdd=1.62)
    p, mid, share = buffer.p, 0.81, 20e3 / (20e3 + buffer.p["rout"])
    top = 1.62 - p["gap_high"] + 1e-3 * (p["gap_high"] + buffer.slew_current(True))
    bottom = p["gap_low"] - 1e-3 * (p["gap_low"] + buffer.slew_current(False))
    run = bench("swing", vdd=1.62)
    assert run["gap_high_mv"] == pytest.approx((1.62 - mid - (top - mid) * share) * 1e3, abs=0.1)
    assert run["gap_low_mv"] == pytest.approx((mid + (bottom - mid) * share) * 1e3, abs=0.1)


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
    p, ramp = buffer.p, 10e-6
    lag = buffer.vdd / ramp * p["tsu"] * (1 - math.exp(-ramp / p["tsu"]))
    enabled = p["tsu"] * math.log(lag / p["dsu"])
    target = cm_of(buffer.vdd, cmside, cmgap)
    return enabled + buffer.settle(target - p["gap_low"], True, target, 10e-3)


@pytest.mark.parametrize("cmside", [-1, 0, 1])
def test_startup_after_delayed_enable(bench, cmside):
    expected = startup_expected(Buffer(tsu=2e-6), cmside, 0.1) * 1e6
    run = bench("startup", cells=standin_text(tsu=2e-6), cmside=cmside, cmgap=0.1)
    assert run["startup_us"] == pytest.approx(expected, abs=0.12)


def test_startup_zero_when_settled_during_ramp(bench):
    assert bench("startup", cmside=0)["startup_us"] == 0


def test_startup_never_settling_gives_no_figure(bench):
    run = bench("startup", cells=standin_text(tsu=2e-6, dsu=-1), cmside=0)
    assert not run.printed("startup_us")
    assert "still" in run.stdout


# parameters reach the decks

def test_row_parameters_override_deck_defaults(bench):
    low = bench("offset", cmside=-1, cmgap=0.3)["vos_mv"]
    assert low == pytest.approx(Buffer().offset(0.3) * 1e3, abs=0.005)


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


def report_lines(folder, *arguments):
    done = subprocess.run([sys.executable, str(BENCHES / "op_report.py"), str(folder), *arguments],
                          capture_output=True, text=True)
    return done.returncode, dict(FIGURE.findall(done.stdout)), done.stderr


@pytest.fixture
def op_folder(tmp_path):
    for name in ("op_low.txt", "op_high.txt"):
        shutil.copy(CASES / f"op_show_{name[3:-4]}.txt", tmp_path / name)
    shutil.copy(CASES / "op_names.txt", tmp_path / "op_names.txt")
    return tmp_path


def test_op_report_known_answers(op_folder):
    code, figures, _ = report_lines(op_folder)
    assert code == 0
    # low: xmntail1 is worst (35.3708 - 168.509 mV), xmpsw1 is exempt
    assert float(figures["sat_margin_low_mv"]) == pytest.approx(35.3708 - 168.509, abs=0.05)
    # high: xmptail2 is worst (90.5 - 105.561 mV)
    assert float(figures["sat_margin_high_mv"]) == pytest.approx(90.5 - 105.561, abs=0.05)
    assert float(figures["ptail_low_ua"]) == pytest.approx(2 * 3.63652, abs=1e-4)
    assert float(figures["prep_low_ua"]) == pytest.approx(2.04937, abs=1e-4)
    assert float(figures["ntail_high_ua"]) == pytest.approx(5.48576, abs=1e-4)
    assert float(figures["psw_high_ua"]) == pytest.approx(1.76129e-9, rel=1e-3)


def test_op_report_exemptions(op_folder):
    code, figures, _ = report_lines(op_folder, "--triode", "psw", "--triode", "ntail")
    assert code == 0
    assert float(figures["sat_margin_low_mv"]) == pytest.approx(459.358 - 105.622, abs=0.05)
    code, figures, _ = report_lines(op_folder, "--triode", "ntail")
    assert float(figures["sat_margin_low_mv"]) == pytest.approx(35.7455 - 48.1867, abs=0.05)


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


def test_op_cut_names_stand_for_their_whole_names():
    whole = [f"m.xdut.xcore.xmprepsteer{index}.msky130_fd_pr__pfet_01v8" for index in (1, 2)]
    columns = [cut_column("xdut.xcore.xmprepsteer1:plowvt_model", 0.5), cut_column("xdut.xcore.xmprepsteer2:plowvt_model", 0.3)]
    devices = op_report.resolve(columns, whole)
    assert [candidates for candidates, _ in devices] == [("xdut.xcore.xmprepsteer1", "xdut.xcore.xmprepsteer2")] * 2
    rows, least, _ = op_report.summarise(devices + [((f"xdut.{group}",), columns[0] | {"vds": 0.9}) for group in
                                                    ("xmptail1", "xmpsw1", "xmntail1")], ["psw"])
    assert least == pytest.approx(0.2) and "(or 1 alike)" in rows[0][0]


@pytest.mark.parametrize("columns, whole", [
    ([cut_column("xdut.xcore.xmprepsteer1:p", 0.5)], ["m.xdut.xcore.xmprepsteer1.m", "m.xdut.xcore.xmprepsteer2.m"]),
    ([cut_column("xdut.xcore.xmprepsteer1:p", 0.5)], []),
])
def test_op_cut_names_must_add_up(columns, whole):
    with pytest.raises(op_report.ReportError):
        op_report.resolve(columns, whole)


def test_op_cut_names_must_share_a_group():
    with pytest.raises(op_report.ReportError):
        op_report.roles(("xdut.xcore.xmcascode_ptail", "xdut.xcore.xmcascode_ntail"), ["psw"])


def test_op_bench_on_kit_devices(tmp_path):
    run = run_deck(tmp_path, "op", (CASES / "op" / "kelrail.spice").read_text(), keep_kit=True, vdd=1.62)
    assert not run.failed, run.stdout[-3000:]
    code, figures, error = report_lines(tmp_path / "benches")
    assert code == 0, error
    assert float(figures["sat_margin_low_mv"]) < -50
    assert float(figures["sat_margin_high_mv"]) > 100
    for group, current in (("ptail", 7.0), ("prep", 2.0), ("psw", 1.0), ("ntail", 5.0)):
        for side in ("low", "high"):
            assert float(figures[f"{group}_{side}_ua"]) == pytest.approx(current, abs=0.01)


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
    assert base == pytest.approx(1.5, abs=1e-3)
    assert [round(row[4], 3) for row in rows] == [-1.0, 1.0, -0.25]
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
    devices = [((f"xdut.{name}",), dict(on)) for name in ("xmptail1", "xmprep1", "xmpsw1", "xmntail1")]
    devices.append((("xdut.xmnidle",), {"id": current, "vds": 0.01, "vdsat": 0.05}))
    return devices


@pytest.mark.parametrize("current, least", [(1e-12, 0.4), (1e-6, -0.04)])
def test_op_off_devices_need_not_saturate(current, least):
    _, margin, _ = op_report.summarise(off_case(current), ["psw"], off_below=1e-9)
    assert margin == pytest.approx(least)


def test_op_off_threshold_defaults_to_none():
    _, margin, _ = op_report.summarise(off_case(1e-12), ["psw"])
    assert margin == pytest.approx(-0.04)
