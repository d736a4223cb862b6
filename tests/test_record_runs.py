"""The record that the outside-CI make targets write from signoff sim's output."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import record_runs  # noqa: E402


def test_statistics_known_answer():
    stats = record_runs.statistics([1.0, 2.0, 3.0, 4.0])
    sigma = math.sqrt(5 / 3)
    assert stats["mean"] == pytest.approx(2.5)
    assert stats["sigma"] == pytest.approx(sigma)
    assert stats["high"] == pytest.approx(2.5 + 3 * sigma) and stats["low"] == pytest.approx(2.5 - 3 * sigma)


@pytest.mark.parametrize("values", [[3.0, 9.0, 4.0], [9.0, 4.0, 3.0]])
def test_statistics_in_either_order(values):
    stats = record_runs.statistics(values)
    assert (stats["least"], stats["greatest"], stats["count"]) == (3.0, 9.0, 3)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")]])
def test_statistics_needs_two_finite_values(values):
    with pytest.raises(record_runs.RecordError):
        record_runs.statistics(values)


def sim_output(tmp_path, figures, status=0):
    """A sim's output naming a runs folder in which each run printed the given gm_dev_pct text, or none."""
    runs = tmp_path / "sim" / "spec"
    for index, value in enumerate(figures, 1):
        folder = runs / "gm_sweep" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        body = "gm_sweep: OUT sits 0.2 V away from INP at CM 0 V\n" if value is None else f"gm_dev_pct = {value}\n"
        (folder / "run.log").write_text(f"Circuit: gm sweep\n{body}")
    output = tmp_path / "output.txt"
    output.write_text(f"row gm_flat_mismatch, met on the schematic: 7 % (at most 15) at tt\n"
                      f"Not a sign-off. Schematic of bias; runs in {runs}\nexit status {status}\n")
    return output


def write(tmp_path, output, *extra):
    out = tmp_path / "record.rst"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "record_runs.py"), "--title", "gm over seeds",
                           "--target", "gm-mismatch", "--run", "signoff sim x gm_sweep", str(output), "-o", str(out),
                           *extra], capture_output=True, text=True)
    return done.returncode, out.read_text() if out.exists() else "", done.stderr


def test_record_with_a_missing_value(tmp_path):
    output = sim_output(tmp_path, [4.0, None, 6.0])
    (tmp_path / "sim" / "spec" / "gm_sweep" / "tt_sample_3" / "post.log").write_text("least margin at CM 0.1 V: 9 mV\n")
    code, text, _ = write(tmp_path, output, "--figure", "gm_dev_pct", "--lines", "gm_sweep:", "--lines", "least")
    assert code == 0
    assert "``signoff sim x gm_sweep``" in text and "Exit status 0." in text
    assert "row gm_flat_mismatch, met" in text
    assert "gm_dev_pct over 3 runs, of which 1 printed no value." in text and "tt_sample_2" in text
    sigma = math.sqrt(2)
    assert f"{5:<8.4g}  {sigma:<9.4g}  {5 - 3 * sigma:<14.4g}  {5 + 3 * sigma:<14.4g}" in text
    assert "tt_sample_2: gm_sweep: OUT sits 0.2 V away" in text
    assert "tt_sample_3: least margin at CM 0.1 V: 9 mV" in text


def test_record_keeps_a_failed_run(tmp_path):
    code, text, _ = write(tmp_path, sim_output(tmp_path, [None, "1.2.3"], status=1), "--figure", "gm_dev_pct")
    assert code == 0
    assert "Exit status 1." in text and "of which 2 printed no value" in text and "No statistics" in text


def test_record_needs_the_output(tmp_path):
    code, text, error = write(tmp_path, tmp_path / "none.txt")
    assert code != 0 and not text and "none.txt" in error


def test_record_needs_the_exit_status(tmp_path):
    output = sim_output(tmp_path, [4.0, 5.0])
    output.write_text(output.read_text().replace("exit status 0\n", ""))
    code, text, error = write(tmp_path, output)
    assert code != 0 and not text and "exit status" in error


def test_record_lists_the_corners(tmp_path):
    config = tmp_path / "corners.toml"
    config.write_text('[[corner]]\nname = "ff_1v62_hot"\nprocess = "ff"\nvdd = 1.62\ntemp = 125\nres = "low"\ncap = "low"\n')
    code, text, _ = write(tmp_path, sim_output(tmp_path, [4.0, 5.0]), "--corners", str(config))
    assert code == 0
    assert "ff_1v62_hot             ff       1.62 V   125 C       low res, low cap" in text


def test_record_needs_corners_in_the_configuration(tmp_path):
    config = tmp_path / "corners.toml"
    config.write_text('include = "x.toml"\n')
    code, text, error = write(tmp_path, sim_output(tmp_path, [4.0, 5.0]), "--corners", str(config))
    assert code != 0 and not text and "no corner" in error


def test_record_leaves_the_nominal_run_out_of_the_statistics(tmp_path):
    output = sim_output(tmp_path, [4.0, 6.0])
    nominal = tmp_path / "sim" / "spec" / "gm_sweep" / "tt"
    nominal.mkdir()
    (nominal / "run.log").write_text("gm_dev_pct = 100\n")
    code, text, _ = write(tmp_path, output, "--figure", "gm_dev_pct")
    assert code == 0
    assert "gm_dev_pct over 2 runs, of which 0 printed no value." in text
    assert f"{5:<8.4g}  {math.sqrt(2):<9.4g}" in text
