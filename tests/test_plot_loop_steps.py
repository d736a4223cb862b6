"""The loop-step plot reads what benches/loop_steps.sp writes and refuses anything else."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "plot_loop_steps.py"
sys.path.insert(0, str(ROOT / "benches"))
import plot_loop_steps  # noqa: E402


def write(path, columns):
    time = np.linspace(0, 1e-4, 50)
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, data)


def test_traces_come_back_in_order(tmp_path):
    values = [np.full(50, float(index + 1)) for index in range(6)]
    write(tmp_path / "steps.txt", values)
    time, traces = plot_loop_steps.load(tmp_path / "steps.txt")
    assert len(time) == 50
    assert [traces[name][0] for name in plot_loop_steps.COLUMNS] == [1, 2, 3, 4, 5, 6]


def test_plot_is_written(tmp_path):
    values = [np.linspace(0, 1, 50), np.linspace(0, 1, 50), np.full(50, 12.0), np.full(50, 0.5),
              np.full(50, 1.8), np.full(50, 1.2)]
    write(tmp_path / "steps.txt", values)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "steps.txt"), "-o", str(tmp_path / "steps.png")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "steps.png").stat().st_size > 1000


def test_wrong_column_count_fails(tmp_path):
    write(tmp_path / "steps.txt", [np.zeros(50)] * 5)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "steps.txt"), "-o", str(tmp_path / "steps.png")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "columns" in done.stderr


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.txt"), "-o", str(tmp_path / "steps.png")],
                          capture_output=True, text=True)
    assert done.returncode != 0
