"""The error budget against hand-worked figures, and its refusals."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import error_budget  # noqa: E402
from run_values import RunError, load_config, read_values  # noqa: E402

# Worked by hand from tests/cases/datasheet/values.csv, in uV:
# tt: gain 1 V/(1 + 1000) = 999.0, settling 100, ripple 20 mV/1000 = 20, offset 3000,
#     noise 3 sqrt(400² + 45.52²) = 1207.7 with kT/C of 2 pF at 300.15 K = 45.52,
#     total 1119.0 + sqrt(3000² + 1207.7²) = 4353.0
# ss_hot: gain 1 V/(1 + 3162.3) = 316.1, settling 50, ripple 20 mV/501.2 = 39.9, offset 4000,
#     noise 3 sqrt(500² + 52.43²) = 1508.2, total 406.0 + 4274.9 = 4680.9
EXPECTED = {
    "tt": {"offset": 3000, "gain error": 999.0, "settling": 100, "noise": 1207.7, "supply ripple": 20.0,
           "total": 4353.0},
    "ss_hot": {"offset": 4000, "gain error": 316.1, "settling": 50, "noise": 1508.2, "supply ripple": 39.9,
               "total": 4680.9},
}


def values_lines(path=CASES / "values.csv"):
    return path.read_text().splitlines()


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def config_copy(folder, reverse_corners=False):
    """The case configuration in a folder of its own, its corners in either order."""
    signoff = folder / "signoff"
    signoff.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "signoff" / "kelrail.toml", signoff)
    limits = (CASES / "signoff" / "kelrail.limits.toml").read_text()
    if reverse_corners:
        head, first, rest = limits.partition("[[corner]]\nname = \"tt\"")
        corner_tt, second, tail = rest.partition("[[corner]]")
        hot, spec, after = tail.partition("[[spec]]")
        limits = head + "[[corner]]" + hot + first + corner_tt + spec + after
    (signoff / "kelrail.limits.toml").write_text(limits)
    return load_config(signoff / "kelrail.toml")


def test_known_answer():
    config = load_config(CASES / "signoff" / "kelrail.toml")
    result = error_budget.budget(config, read_values(CASES / "values.csv"))
    for corner, terms in EXPECTED.items():
        figures = result["corners"][corner]
        for name, value in terms.items():
            got = figures["total"] if name == "total" else figures["terms"][name][0]
            assert got == pytest.approx(value, rel=2e-3), (corner, name)
    assert result["worst"] == "ss_hot"


@pytest.mark.parametrize("reverse_lines", [False, True])
@pytest.mark.parametrize("reverse_corners", [False, True])
def test_worst_corner_in_any_order(tmp_path, reverse_lines, reverse_corners):
    config = config_copy(tmp_path, reverse_corners)
    assert list(config["corners"]) == (["ss_hot", "tt"] if reverse_corners else ["tt", "ss_hot"])
    header, *lines = values_lines()
    path = write_values(tmp_path, [header] + (lines[::-1] if reverse_lines else lines))
    assert error_budget.budget(config, read_values(path))["worst"] == "ss_hot"


@pytest.mark.parametrize("reverse_corners", [False, True])
def test_worst_corner_follows_the_figures(tmp_path, reverse_corners):
    config = config_copy(tmp_path, reverse_corners)
    lines = [line.replace("noise,tt,400", "noise,tt,2000") for line in values_lines()]
    result = error_budget.budget(config, read_values(write_values(tmp_path, lines)))
    assert result["worst"] == "tt"
    assert result["corners"]["tt"]["terms"]["noise"][0] == pytest.approx(3 * 2000.5, rel=1e-3)


def test_offset_takes_the_larger_magnitude_of_either_sign(tmp_path):
    config = config_copy(tmp_path)
    place = "ss_hot cmside=0, 3sigma of 30 samples\""
    lines = [line.replace(f"{place},-1.0", f"{place},-6.0") for line in values_lines()]
    result = error_budget.budget(config, read_values(write_values(tmp_path, lines)))
    assert result["corners"]["ss_hot"]["terms"]["offset"][0] == pytest.approx(6000)


def test_missing_figure_fails(tmp_path):
    config = config_copy(tmp_path)
    lines = [line for line in values_lines() if not line.startswith("noise,")]
    with pytest.raises(RunError, match="noise.noise_uv"):
        error_budget.budget(config, read_values(write_values(tmp_path, lines)))


def test_missing_corner_fails(tmp_path):
    config = config_copy(tmp_path)
    lines = [line for line in values_lines() if not line.startswith("settle_error,ss_hot")]
    with pytest.raises(RunError, match="ss_hot"):
        error_budget.budget(config, read_values(write_values(tmp_path, lines)))


def test_silent_resistor_fails(tmp_path):
    config = config_copy(tmp_path)
    lines = [line.replace("noise_resistor,ss_hot,0.998", "noise_resistor,ss_hot,0.0") for line in values_lines()]
    with pytest.raises(RunError, match="res_high_po"):
        error_budget.budget(config, read_values(write_values(tmp_path, lines)))


@pytest.mark.parametrize("damage", ["garbled", "truncated", "header", "empty", "nan"])
def test_damaged_values_fail(tmp_path, damage):
    header, *lines = values_lines()
    if damage == "garbled":
        lines[3] = lines[3].replace("4.0", "4.O")
    elif damage == "truncated":
        lines[-1] = lines[-1][:9]
    elif damage == "header":
        header = "row,where,value,unit"
    elif damage == "empty":
        header, lines = "", []
    else:
        lines[5] = lines[5].replace(",80,", ",nan,")
    with pytest.raises(RunError):
        read_values(write_values(tmp_path, [header] + lines))


def test_script_fails_plainly_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "error_budget.py"), str(tmp_path / "signoff"),
                           "--config", str(CASES / "signoff" / "kelrail.toml")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "report.json is missing" in done.stderr
