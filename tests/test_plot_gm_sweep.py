import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plot_gm_sweep", ROOT / "benches" / "plot_gm_sweep.py")
plot_gm_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_gm_sweep)


def test_flatness_known_answer():
    mean, deviation = plot_gm_sweep.flatness([100.0, 110.0, 90.0, 100.0])
    assert mean == pytest.approx(100.0)
    assert deviation == pytest.approx(10.0)


@pytest.mark.parametrize("values", [[80.0, 100.0, 120.0], [120.0, 100.0, 80.0]])
def test_flatness_takes_the_worse_side_in_either_order(values):
    assert plot_gm_sweep.flatness(values)[1] == pytest.approx(20.0)


def test_flatness_catches_a_doubled_point():
    assert plot_gm_sweep.flatness([100.0, 100.0, 200.0])[1] == pytest.approx(50.0)


@pytest.mark.parametrize("values", [[], [100.0, float("nan")]])
def test_flatness_rejects_missing_values(values):
    with pytest.raises(SystemExit):
        plot_gm_sweep.flatness(values)


def test_load_rejects_garbled_file(tmp_path):
    path = tmp_path / "gm_sweep.txt"
    path.write_text("0.0 1.0\n0.1 2.0\n")
    with pytest.raises(SystemExit):
        plot_gm_sweep.load(path)
