import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def rows(*values):
    return [{"value": str(value), "where": f"case{index}", "unit": "x", "netlist": "schematic"}
            for index, value in enumerate(values)]


@pytest.mark.parametrize("order", [(3.0, 7.0), (7.0, 3.0)])
def test_min_limit_picks_lowest_in_either_order(order):
    assert results_table.pick_worst(rows(*order), {"min": 5})["value"] == "3.0"


@pytest.mark.parametrize("order", [(3.0, 7.0), (7.0, 3.0)])
def test_max_limit_picks_highest_in_either_order(order):
    assert results_table.pick_worst(rows(*order), {"max": 5})["value"] == "7.0"


@pytest.mark.parametrize("order", [(-8.0, 2.0), (2.0, -8.0)])
def test_band_picks_farthest_from_centre(order):
    assert results_table.pick_worst(rows(*order), {"min": -9, "max": 9})["value"] == "-8.0"


def test_missing_configuration_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "results_table.py"),
                          "--config", str(tmp_path / "absent.toml")], capture_output=True, text=True)
    assert run.returncode != 0


# the worst of each row over a whole run

def run_rows(config, capsys, values=ROOT / "tests" / "cases" / "results" / "values.csv"):
    status = results_table.from_run("signoff/kelrail.toml", "kelrail", config, values)
    return status, capsys.readouterr().out


def test_whole_run_gives_the_worst_corner_of_each_row(capsys):
    config = {"include": "signoff/kelrail.limits.toml"}
    status, out = run_rows(config, capsys)
    assert status == 0
    gain = next(line for line in out.splitlines() if line.startswith("| gain |"))
    settle = next(line for line in out.splitlines() if line.startswith("| settle |"))
    assert "| 71.5 |" in gain and "ff_hot cmgap=0.1 cmside=-1" in gain
    assert "| 0.85 |" in settle and "extracted" in settle
    assert "signoff run signoff/kelrail.toml" in gain


def test_whole_run_lists_a_row_without_value(capsys):
    status, out = run_rows({"include": "signoff/kelrail.limits.toml"}, capsys)
    iq = next(line for line in out.splitlines() if line.startswith("| iq |"))
    assert "no value" in iq


def test_whole_run_without_values_fails(tmp_path, capsys):
    status, _ = run_rows({"include": "signoff/kelrail.limits.toml"}, capsys, tmp_path / "values.csv")
    assert status and "missing" in status


def test_whole_run_names_the_drawn_blocks(capsys):
    config = {"include": "signoff/kelrail.limits.toml", "cell": [{"name": "input_core", "layout": "build/x.gds"}]}
    status, out = run_rows(config, capsys)
    gain = next(line for line in out.splitlines() if line.startswith("| gain |"))
    settle = next(line for line in out.splitlines() if line.startswith("| settle |"))
    assert "input_core extracted, other blocks schematic" in gain
    assert "| extracted |" in settle


def test_model_rows_name_the_model():
    assert results_table.netlist_text("schematic", ["input_core"], "model.ugf_mhz").startswith("Verilog-A model fitted from")
    assert results_table.netlist_text("schematic", ["input_core"], "ac_loop.ugf_mhz") == \
        "input_core extracted, other blocks schematic"


def test_row_without_limit_has_no_limit_text():
    assert results_table.limit_text({"figure": "noise.noise_uv", "stretch": True}) == ""


# one bench at one corner

LIMITS = {"slew": {"figure": "slew.slew_min_vus", "min": 4, "unit": "V/us"},
          "noise": {"figure": "noise.noise_uv", "stretch": True, "unit": "uV"},
          "noise_resistor": {"figure": "noise.res_noise_ratio", "min": 0.9, "max": 1.1}}


def sim_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_missed_row_is_printed_with_its_figure(tmp_path):
    values = sim_values(tmp_path, "slew,tt vdd=1.62,2.78,V/us,schematic\n")
    lines = results_table.bench_lines("slew", values, LIMITS, ["input_core"], "signoff sim")
    assert len(lines) == 1
    assert "| 2.78 |" in lines[0] and "| missed |" in lines[0]
    assert "input_core extracted" in lines[0]


@pytest.mark.parametrize("order", [("0.95", "1.2"), ("1.2", "0.95")])
def test_band_status_in_either_order(tmp_path, order):
    text = "".join(f"noise_resistor,case{index},{value},,schematic\n" for index, value in enumerate(order))
    lines = results_table.bench_lines("noise", sim_values(tmp_path, text), LIMITS, [], "signoff sim")
    resistor = next(line for line in lines if line.startswith("| noise_resistor |"))
    assert "| 1.2 |" in resistor and "| missed |" in resistor


def test_row_of_the_bench_without_value_is_listed(tmp_path):
    values = sim_values(tmp_path, "noise_resistor,tt,1.0,,schematic\n")
    lines = results_table.bench_lines("noise", values, LIMITS, [], "signoff sim")
    noise = next(line for line in lines if line.startswith("| noise |"))
    assert "| no value |" in noise
    assert "| met |" in next(line for line in lines if line.startswith("| noise_resistor |"))


def test_bench_without_values_gives_nothing(tmp_path):
    assert results_table.bench_lines("slew", tmp_path / "values.csv", LIMITS, [], "signoff sim") == []
    assert results_table.bench_lines("slew", sim_values(tmp_path, ""), LIMITS, [], "signoff sim") == []


def test_status_of_a_recorded_row():
    assert results_table.status(1183.0, LIMITS["noise"]) == "recorded only"
    assert results_table.status(3.0, LIMITS["slew"]) == "missed"
    assert results_table.status(5.0, LIMITS["slew"]) == "met"
