import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import whole
from measure.wave import run, write_table
from test_measure_calib import NS, calibration

ROOT = Path(__file__).parents[1]
F0 = 2.44e9
RF_START = 1600 * NS


def whole_run(gain_db=18.5, emf=0.02, stop=1620 * NS, seed=11):
    rng = np.random.default_rng(seed)
    slow = np.linspace(0, RF_START, 6401)
    count = int((stop - RF_START) / 4e-12 * 1.5)
    steps = np.where(rng.random(count) < 0.7, 4e-12, rng.uniform(0.05e-12, 4e-12, count))
    fast = RF_START + np.cumsum(steps)
    t = np.concatenate((slow, fast[fast < stop], [stop]))

    # supply ramps up in 50 ns with rst_n low
    vdd = np.interp(t, [0, 50 * NS], [0, 1.8])
    columns = calibration(t, vdd)
    burst = t >= RF_START
    phase = 2 * np.pi * F0 * t
    vout = emf / 2 * 10 ** (gain_db / 20)
    columns["emf"] = np.where(burst, emf * np.cos(phase), 0)
    columns["out"] = np.where(burst, vout * np.cos(phase - 1.9) + 0.1 * vout * np.cos(2 * phase), 0)
    # the burst pulls mid, which must not reach the trim figures
    columns["mid"] = columns["mid"] + np.where(burst, 30e-3, 0)
    return columns


def measure(tmp_path, capsys, columns, *options):
    path = tmp_path / "whole.txt"
    write_table(path, "time", columns)
    status = run(whole.main, [str(path), "--rf-start-ns", "1600", *options])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.splitlines() if " = " in line)}
    return status, figures, captured.err


@pytest.fixture(scope="module")
def run_columns():
    return whole_run()


def test_known_run(tmp_path, capsys, run_columns):
    status, figures, error = measure(tmp_path, capsys, run_columns)
    assert status == 0, error
    assert figures["done_cycles"] == 13
    assert figures["code"] == 13
    assert figures["mid_error_mv"] == pytest.approx(7.3, abs=0.05)
    assert figures["gain_db"] == pytest.approx(18.5, abs=0.01)


def test_window_by_arguments(tmp_path, capsys, run_columns):
    status, figures, _ = measure(tmp_path, capsys, run_columns,
                                 "--window-ns", "5", "--window-end-ns", "1615")
    assert status == 0
    assert figures["gain_db"] == pytest.approx(18.5, abs=0.01)


def test_window_before_the_burst_fails(tmp_path, capsys, run_columns):
    status, figures, error = measure(tmp_path, capsys, run_columns, "--window-ns", "30")
    assert status == 1
    assert "before the RF burst" in error
    assert "gain_db" not in figures


def test_window_past_the_end_fails(tmp_path, capsys, run_columns):
    status, _, error = measure(tmp_path, capsys, run_columns, "--window-end-ns", "1630")
    assert status == 1
    assert "not covered" in error


def test_no_source_tone_fails(tmp_path, capsys, run_columns):
    columns = dict(run_columns, emf=np.zeros_like(run_columns["time"]))
    status, _, error = measure(tmp_path, capsys, columns)
    assert status == 1
    assert "emf carries no tone" in error


def test_missing_column_fails(tmp_path, capsys, run_columns):
    columns = {name: values for name, values in run_columns.items() if name != "out"}
    status, _, error = measure(tmp_path, capsys, columns)
    assert status == 1
    assert "no column out" in error


def test_command_line(tmp_path, run_columns):
    path = tmp_path / "whole.txt"
    write_table(path, "time", run_columns)
    command = [sys.executable, "-m", "measure.whole", str(path), "--rf-start-ns", "1600"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].startswith("gain_db = 18.5")

    result = subprocess.run(command[:4], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


def test_burst_outside_the_run_fails(tmp_path, capsys, run_columns):
    path = tmp_path / "whole.txt"
    write_table(path, "time", run_columns)
    assert run(whole.main, [str(path), "--rf-start-ns", "1700"]) == 1
    assert "outside the run" in capsys.readouterr().err
