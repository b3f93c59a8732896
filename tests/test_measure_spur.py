import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import spur
from measure.wave import run, write_table
from test_measure_calib import NS, calibration

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
F0 = 2.44e9
CLOCK = 10e6
RF_START = 1560 * NS
STOP = 2100 * NS
CARRIER = 0.2


def spur_run(upper_dbc=-60.0, lower_dbc=-66.0, step=4e-12, floor=None):
    slow = np.linspace(0, RF_START, 6241)
    fast = RF_START + step * np.arange(1, int(round((STOP - RF_START) / step)) + 1)
    t = np.concatenate((slow, fast))
    columns = calibration(t, np.full_like(t, 1.8))

    # carrier with a sideband pair at the clock offset, and one at twice it
    burst = t >= RF_START
    phase = 2 * np.pi * F0 * t
    offset = 2 * np.pi * CLOCK * t
    out = (CARRIER * np.cos(phase - 1.9)
           + CARRIER * 10 ** (upper_dbc / 20) * np.cos(phase + offset + 0.4)
           + CARRIER * 10 ** (lower_dbc / 20) * np.cos(phase - offset - 1.1)
           + CARRIER * 1e-2 * np.cos(phase + 2 * offset))
    if floor is not None:
        floor_hz, floor_dbc = floor
        out = out + CARRIER * 10 ** (floor_dbc / 20) * np.cos(phase + 2 * np.pi * floor_hz * t)
    columns["emf"] = np.where(burst, 0.02 * np.sin(phase), 0)
    columns["out"] = np.where(burst, out, 0)
    return columns


def measure(path, capsys, *options):
    status = run(spur.main, [str(path), "--rf-start-ns", "1560", *options])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.splitlines() if " = " in line)}
    return status, figures, captured.err


@pytest.fixture(scope="module")
def run_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("spur") / "spur.txt"
    write_table(path, "time", spur_run())
    return path


def test_known_run(run_file, capsys):
    status, figures, error = measure(run_file, capsys)
    assert status == 0, error
    assert figures["code"] == 13
    assert figures["in_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert figures["out_dbm"] == pytest.approx(10 * np.log10(CARRIER ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["spur_upper_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["spur_lower_dbc"] == pytest.approx(-66.0, abs=0.05)
    assert figures["spur_dbc"] == pytest.approx(-60.0, abs=0.05)
    # the 20 MHz pair and the carrier stay out of the bins between
    assert figures["floor_dbc"] < -100
    assert figures["max_step_ps"] == pytest.approx(4.0, abs=1e-3)


# the worse sideband and the worst floor bin count, on whichever side of the carrier
@pytest.mark.parametrize("upper, lower, floor", [
    (-66.0, -60.0, (-5e6, -90.0)),
    (-60.0, -66.0, (7.5e6, -90.0)),
    (-63.0, -61.0, (-2.5e6, -85.0)),
])
def test_worst_side(tmp_path, capsys, upper, lower, floor):
    path = tmp_path / "spur.txt"
    write_table(path, "time", spur_run(upper_dbc=upper, lower_dbc=lower, floor=floor))
    status, figures, error = measure(path, capsys)
    assert status == 0, error
    assert figures["spur_dbc"] == pytest.approx(max(upper, lower), abs=0.05)
    assert figures["floor_dbc"] == pytest.approx(floor[1], abs=0.2)


def test_window_of_broken_periods_fails(run_file, capsys):
    status, figures, error = measure(run_file, capsys, "--window-ns", "390")
    assert status == 1
    assert "not a whole number" in error
    assert "spur_dbc" not in figures


def test_window_too_soon_after_the_tone_fails(run_file, capsys):
    status, _, error = measure(run_file, capsys, "--settle-ns", "200")
    assert status == 1
    assert "after the tone" in error


def test_coarse_step_fails(tmp_path, capsys):
    path = tmp_path / "spur.txt"
    write_table(path, "time", spur_run(step=8e-12))
    status, _, error = measure(path, capsys)
    assert status == 1
    assert "more than 4 ps" in error


def test_tone_outside_the_run_fails(capsys):
    status, _, error = measure(CASES / "spur_short.txt", capsys)
    assert status == 1
    assert "outside the run" in error


def test_missing_column_fails(capsys):
    status, _, error = measure(CASES / "spur_no_out.txt", capsys)
    assert status == 1
    assert "no column out" in error


def test_command_line(run_file):
    command = [sys.executable, "-m", "measure.spur", str(run_file), "--rf-start-ns", "1560"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "spur_dbc = -60" in result.stdout

    result = subprocess.run(command[:4], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
