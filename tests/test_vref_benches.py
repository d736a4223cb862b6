"""VREF supply-step and ripple benches run on a stand-in whose figures are worked out here by hand."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "vref" / "kelrail.spice"
KIT_LIB = re.compile(r"(?im)^\.lib\s.*sky130\.lib\.spice.*\n")
FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
TAU = 625e3 * 3.2e-12


def run(folder, deck, edit=None, **changes):
    """Run a copy of the deck on the stand-in with its parameters changed, and return the figures and the log."""
    (folder / "cells").mkdir(parents=True)
    (folder / "benches").mkdir()
    standin = STANDIN.read_text()
    if edit:
        standin = standin.replace(*edit)
    for name, value in changes.items():
        standin, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", standin, count=1)
        assert count == 1, name
    (folder / "cells" / "kelrail.spice").write_text(standin)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "benches" / f"{deck}.sp").write_text(KIT_LIB.sub("", (ROOT / "benches" / f"{deck}.sp").read_text()))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder / "benches", env=environment,
                          capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return figures, done.stdout + done.stderr


# supply step

def test_recovery_is_the_filter_tail_after_the_slower_edge(tmp_path):
    # the bypass leaves VREF at the window edge when the 1 us edge ends; the filter takes it to 1%
    down = 1e-6 + TAU * math.log(0.040 / (0.01 * (1.62 - 0.8)))
    up = 1e-6 + TAU * math.log(0.040 / (0.01 * (1.98 - 0.8)))
    figures, log = run(tmp_path, "vref_step")
    assert figures["recover_us"] == pytest.approx(max(down, up) * 1e6, abs=0.1), log
    assert down > up


def test_recovery_scales_with_the_filter(tmp_path):
    figures, log = run(tmp_path, "vref_step", rfilter="1.25meg")
    expected = 1e-6 + 2 * TAU * math.log(0.040 / (0.01 * (1.62 - 0.8)))
    assert figures["recover_us"] == pytest.approx(expected * 1e6, abs=0.15), log


def test_a_bypass_that_never_acts_gives_no_recovery(tmp_path):
    figures, log = run(tmp_path, "vref_step", rfilter="1e12", window="10")
    assert "recover_us" not in figures
    assert "still more than 1%" in log


def test_a_bypass_that_stays_on_gives_no_recovery(tmp_path):
    figures, log = run(tmp_path, "vref_step", stuck="1")
    assert "recover_us" not in figures
    assert "still on" in log


# supply ripple

def test_ripple_window_is_the_filter_error(tmp_path):
    omega_tau = 2 * math.pi * 10e3 * TAU
    expected = 20 * omega_tau / math.sqrt(1 + omega_tau ** 2)
    figures, log = run(tmp_path, "vref_ripple")
    assert figures["window_mv"] == pytest.approx(expected, rel=0.03), log


def test_ripple_window_grows_with_a_slower_filter(tmp_path):
    omega_tau = 2 * math.pi * 10e3 * 4 * TAU
    expected = 20 * omega_tau / math.sqrt(1 + omega_tau ** 2)
    figures, log = run(tmp_path, "vref_ripple", rfilter="2.5meg")
    assert figures["window_mv"] == pytest.approx(expected, rel=0.03), log


def test_a_bypass_that_fires_under_ripple_gives_no_figure(tmp_path):
    figures, log = run(tmp_path, "vref_ripple", stuck="1")
    assert "window_mv" not in figures
    assert "bypass turned on" in log


def test_a_missing_probe_fails(tmp_path):
    renamed = ("xbias vdd vss vref vrefgen", "xbandgap vdd vss vref vrefgen")
    figures, log = run(tmp_path, "vref_ripple", edit=renamed)
    assert "window_mv" not in figures


def test_a_missing_enable_fails(tmp_path):
    renamed = ("ben en vss", "ben enable vss")
    figures, log = run(tmp_path, "vref_step", edit=renamed)
    assert "recover_us" not in figures
