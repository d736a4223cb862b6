import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gmid"
SCRIPT = ROOT / "sizing" / "gmid.py"

sys.path.insert(0, str(ROOT / "sizing"))
import gmid  # noqa: E402

THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


def run_gmid(*arguments, env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True,
        text=True,
        env=env,
        cwd=ROOT,
    )


def one_error(result, *fragments):
    assert result.returncode != 0
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("gmid: error: ")
    for fragment in fragments:
        assert fragment in lines[0], lines[0]


def nothing_left(folder, out):
    assert not out.exists()
    assert not [path for path in folder.iterdir() if path.name.startswith(".")]


def synthetic(vgs, current, transconductance, sign=1.0):
    size = len(vgs)
    return {
        "id": sign * current,
        "gm": transconductance,
        "gds": current / 20.0,
        "vth": np.full(size, sign * 0.45),
        "vdsat": sign * np.full(size, 0.1),
        "cgg": np.full(size, 40e-15),
        "cgso": np.full(size, 10e-15),
        "cgdo": np.full(size, 10e-15),
    }


# Table maths


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_exponential_law_gives_one_over_n_ut(sign):
    slope = 1.4
    vgs = np.arange(0, 0.3, 0.01)
    current = 1e-12 * np.exp(vgs / (slope * THERMAL_VOLTAGE))
    gm = current / (slope * THERMAL_VOLTAGE)

    columns = gmid.table_columns(sign * vgs, synthetic(vgs, current, gm, sign), 1.0, sign * 0.9)

    assert np.allclose(columns["gm_id"], 1 / (slope * THERMAL_VOLTAGE), rtol=0.01)
    assert np.allclose(columns["id_per_w"], current / 10.0, rtol=1e-9)
    assert np.allclose(columns["gm_gds"], 20.0 / (slope * THERMAL_VOLTAGE), rtol=1e-9)
    assert np.allclose(columns["vt"], 0.45) and np.all(columns["vgs"] >= 0)
    assert np.all(columns["vds"] == 0.9)


def test_ft_counts_overlap_capacitance():
    vgs = np.array([0.8, 0.9])
    current = np.array([1e-4, 2e-4])
    gm = np.array([1e-3, 1.5e-3])

    columns = gmid.table_columns(vgs, synthetic(vgs, current, gm), 1.0, 0.9)

    assert np.allclose(columns["ft_hz"], gm / (2 * math.pi * 60e-15), rtol=0.01)


def square_law_table(threshold=0.455, gain=200e-6):
    vgs = np.round(np.arange(0.47, 1.8001, 0.01), 6)
    overdrive = vgs - threshold
    current = gain / 2 * overdrive**2
    gm = gain * overdrive
    return gmid.table_columns(vgs, synthetic(vgs, current, gm), 1.0, 0.9)


def test_square_law_lookup():
    table = square_law_table()

    for target in (6.0, 10.0, 14.0):
        point = gmid.at_gm_id(table, target)
        overdrive = 2 / target
        assert point["vgs"] == pytest.approx(0.455 + overdrive, rel=0.005)
        assert point["id_per_w"] == pytest.approx(100e-6 * overdrive**2 / 10.0, rel=0.01)
        assert point["crossings"] == 1

    assert gmid.at_gm_id(table, 200.0) is None
    assert gmid.at_gm_id(table, 0.5) is None


def hump(vgs):
    return 30 - 20 * vgs + 3 * np.exp(-(((vgs - 0.6) / 0.05) ** 2))


def test_hump_takes_highest_crossing():
    vgs = np.round(np.arange(0, 1.0, 0.01), 6)
    table = {"vgs": vgs, "gm_id": hump(vgs), "id_per_w": np.exp(vgs)}

    # Falling root of the hump side by bisection
    low, high = 0.6, 0.8
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if hump(middle) > 20.5 else (low, middle)

    point = gmid.at_gm_id(table, 20.5)

    assert point["crossings"] == 2
    assert point["vgs"] == pytest.approx(low, abs=0.002)
    assert point["vgs"] > 0.6

    # 25 falls exactly on the grid point at VGS = 0.25 V
    exact = gmid.at_gm_id(table, 25.0)
    assert exact["crossings"] == 1
    assert exact["vgs"] == pytest.approx(0.25, abs=1e-6)


# Sweep files


def case_run(step=0.1):
    corner = gmid.CORNERS["tt"]
    return gmid.Run("nfet_01v8", corner, (1.0,), 0.9, step, "msky130_fd_pr__nfet_01v8", "n", Path("x"))


def test_read_sweep_accepts_clean_file(tmp_path):
    clean = (CASES / "garbled_sweep.dat").read_text().splitlines()
    clean[7] = clean[7].replace("7.7228-4840e-05", "7.72284840e-05")
    path = tmp_path / "sweep.dat"
    path.write_text("\n".join(clean) + "\n")

    data = gmid.read_sweep(path, case_run())

    assert data.shape == (19, 9)
    assert data[6, 2] == pytest.approx(7.72284840e-05)


@pytest.mark.parametrize(
    "name, fragment",
    [
        ("garbled_sweep.dat", "line 8: cannot parse"),
        ("nan_sweep.dat", "line 8: value is not finite"),
        ("short_sweep.dat", "sweep has 10 points, wanted 19"),
        ("missing_sweep.dat", "wrote no sweep data"),
    ],
)
def test_read_sweep_rejects(name, fragment):
    with pytest.raises(gmid.GmidError, match=fragment):
        gmid.read_sweep(CASES / name, case_run())


def test_read_sweep_rejects_other_columns():
    run = case_run()
    run.internal = "msky130_fd_pr__nfet_01v8_lvt"
    with pytest.raises(gmid.GmidError, match="unexpected columns"):
        gmid.read_sweep(CASES / "short_sweep.dat", run)


# Real sweep


@pytest.fixture(scope="module")
def tiny_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny")
    result = run_gmid(
        "build", "--corner", "tt", "--device", "nfet_01v8", "--lengths", "1", "--step", "0.02",
        "--out", folder / "gmid", "--work", folder / "work",
    )
    assert result.returncode == 0, result.stderr
    return folder / "gmid"


def test_tiny_sweep_is_sane(tiny_build):
    table = gmid.read_table(tiny_build / "tt" / "nfet_01v8.csv")[1.0]
    vgs, gm_id = table["vgs"], table["gm_id"]

    assert len(vgs) == 91 and vgs[-1] == pytest.approx(1.8)
    assert 0.4 < table["vt"][0] < 0.75
    assert 20 < gm_id.max() < 1 / THERMAL_VOLTAGE
    assert gm_id[-1] < 5
    above = vgs > 0.4
    assert np.all(np.diff(gm_id[above]) < 0)
    assert np.all(np.diff(table["id_per_w"]) > 0)

    # gm/ID from the device must match the slope of ln(ID) taken from the table itself
    slope = np.gradient(np.log(table["id_per_w"]), vgs)
    inner = slice(1, -1)
    assert np.allclose(gm_id[inner], slope[inner], rtol=0.05)

    summary = (tiny_build / "summary.txt").read_text()
    assert "nfet_01v8" in summary and "tt" in summary


def test_lookup_on_tiny_sweep(tiny_build):
    result = run_gmid("lookup", "sky130_fd_pr__nfet_01v8", "tt", "1", "12", "--tables", tiny_build)
    assert result.returncode == 0, result.stderr
    values = dict(
        (line.split(" = ")[0], float(line.split(" = ")[1].split()[0]))
        for line in result.stdout.splitlines()[1:]
    )

    assert values["vt"] < values["vgs"] < values["vt"] + 0.3
    assert 1e-7 < values["id_per_w"] < 2e-5
    assert 0 < values["vdsat"] < 0.3
    assert 1e8 < values["ft_hz"] < 1e10
    assert values["gm_gds"] > 10


@pytest.mark.parametrize(
    "arguments, fragments",
    [
        (("pfet_01v8", "tt", "1", "12"), ("no table",)),
        (("nfet_01v8", "tt", "2", "12"), ("no L = 2 um", "built: 1")),
        (("nfet_01v8", "tt", "1", "100"), ("gm/ID = 100 is not reached",)),
        (("nfet_01v8", "hot", "1", "12"), ("unknown corner hot",)),
    ],
)
def test_lookup_failures(tiny_build, arguments, fragments):
    one_error(run_gmid("lookup", *arguments, "--tables", tiny_build), *fragments)


# Failures leave nothing behind


def test_unknown_device(tmp_path):
    out = tmp_path / "gmid"
    result = run_gmid("build", "--device", "nokit_nfet", "--corner", "tt",
                      "--out", out, "--work", tmp_path / "work")
    one_error(result, "device nokit_nfet is not defined")
    nothing_left(tmp_path, out)
    assert not (tmp_path / "work").exists()


def test_missing_model_file(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    out = tmp_path / "gmid"
    env = dict(os.environ, PDK_ROOT=str(empty))
    result = run_gmid("build", "--corner", "tt", "--out", out, "--work", tmp_path / "work", env=env)
    one_error(result, "model file", "not found", str(empty))
    nothing_left(tmp_path, out)


def test_failed_sweep(tmp_path):
    out = tmp_path / "gmid"
    result = run_gmid("build", "--device", "pfet_01v8_lvt", "--corner", "tt", "--lengths", "0.2",
                      "--out", out, "--work", tmp_path / "work")
    one_error(result, "no model bin", "pfet_01v8_lvt at tt")
    nothing_left(tmp_path, out)


@pytest.mark.parametrize(
    "name, fragment",
    [
        ("garbled_sweep.dat", "cannot parse"),
        ("nan_sweep.dat", "not finite"),
        ("short_sweep.dat", "sweep has 10 points"),
    ],
)
def test_bad_sweep_keeps_old_tables(tmp_path, name, fragment):
    fake = tmp_path / "fake_ngspice"
    fake.write_text(f"#!/bin/sh\ncp '{CASES / name}' sweep.dat\n")
    fake.chmod(0o755)
    out = tmp_path / "gmid"
    (out / "tt").mkdir(parents=True)
    (out / "tt" / "nfet_01v8.csv").write_text("old\n")

    result = run_gmid("build", "--device", "nfet_01v8", "--corner", "tt", "--lengths", "1",
                      "--step", "0.1", "--out", out, "--work", tmp_path / "work", "--ngspice", fake)

    one_error(result, fragment)
    assert sorted(path.relative_to(out).as_posix() for path in out.rglob("*")) == ["tt", "tt/nfet_01v8.csv"]
    assert (out / "tt" / "nfet_01v8.csv").read_text() == "old\n"
    assert not [path for path in tmp_path.iterdir() if path.name.startswith(".")]
