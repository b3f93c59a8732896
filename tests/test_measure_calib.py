import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import calib
from measure.wave import run, write_table

ROOT = Path(__file__).parents[1]
NS = 1e-9
EDGE = 1 * NS


def logic(t, vdd, changes, initial=0):
    """A signal between 0 and vdd that ramps to each (time, level) in 1 ns."""
    times, levels = [0.0], [initial]
    for time, level in changes:
        times += [time, time + EDGE]
        levels += [levels[-1], level]
    return np.interp(t, times, levels) * vdd


def clock(start, stop, period=100 * NS):
    changes = []
    for rise in np.arange(start, stop, period):
        changes += [(rise, 1), (rise + period / 2, 0)]
    return changes


def calibration(t, vdd, release=200 * NS, done=1460 * NS, code=0b01101, offset=-7.3e-3,
                untrimmed=120e-3, reset=None):
    """Columns of a calibration run. The clock rises at 50 ns + k 100 ns, rst_n
    falls at 20 ns and rises at release, and done rises at done, from where
    code holds. A (fall, rise) pair in reset restarts the calibration."""
    rst_n = [(20 * NS, 0), (release, 1)]
    history = [(0.0, 0b10000), (600 * NS, 0b11000), (1000 * NS, 0b01100), (done - 10 * NS, code)]
    if reset:
        fall, rise = reset
        rst_n += [(fall, 0), (rise, 1)]
        history = [(0.0, 0b10000), (release + 150 * NS, 0b11000), (fall, 0b10000),
                   (done - 10 * NS, code)]
    columns = {"time": t, "vdd": vdd, "clk": logic(t, vdd, clock(50 * NS, t[-1]))}
    columns["rst_n"] = logic(t, vdd, rst_n, initial=1)
    columns["done"] = logic(t, vdd, [(done - 0.5 * NS, 1)])
    for bit in range(5):
        changes = [(time, (value >> bit) & 1) for time, value in history[1:]]
        columns[f"b{bit}"] = logic(t, vdd, changes, initial=(history[0][1] >> bit) & 1)

    # mid ends offset from vdd/2, with a 10 MHz ripple that averages out
    settle = np.interp(t, [0, release, done, done + 5 * NS], [untrimmed, untrimmed, 40e-3, offset])
    columns["mid"] = vdd / 2 + settle + 2e-3 * np.sin(2 * np.pi * 10e6 * t)
    return columns


def time_axis(stop=1600 * NS):
    return np.linspace(0, stop, int(round(stop / (0.25 * NS))) + 1)


def measure(tmp_path, capsys, columns):
    path = tmp_path / "calib.txt"
    write_table(path, "time", columns)
    status = run(calib.main, [str(path)])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.splitlines() if " = " in line)}
    return status, figures, captured.err


def test_known_run(tmp_path, capsys):
    t = time_axis()
    status, figures, error = measure(tmp_path, capsys, calibration(t, np.full_like(t, 1.8)))
    assert status == 0, error
    # Rises at 250.5 to 1450.5 ns fall between release and done. Counting the
    # falling edges would give 12.
    assert figures["done_cycles"] == 13
    assert figures["code"] == 13
    assert figures["mid_error_mv"] == pytest.approx(7.3, abs=0.05)
    assert figures["mid_offset_mv"] == pytest.approx(-7.3, abs=0.05)
    assert figures["untrimmed_error_mv"] == pytest.approx(120, abs=0.05)


def test_positive_offset_and_other_code(tmp_path, capsys):
    t = time_axis()
    columns = calibration(t, np.full_like(t, 1.71), code=0b00011, offset=4.0e-3, untrimmed=-80e-3)
    status, figures, _ = measure(tmp_path, capsys, columns)
    assert status == 0
    assert figures["code"] == 3
    assert figures["mid_offset_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["mid_error_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["untrimmed_error_mv"] == pytest.approx(80, abs=0.05)


def test_reset_during_calibration_restarts_the_count(tmp_path, capsys):
    t = time_axis()
    columns = calibration(t, np.full_like(t, 1.8), release=100 * NS, reset=(600 * NS, 720 * NS))
    status, figures, error = measure(tmp_path, capsys, columns)
    assert status == 0, error
    assert figures["done_cycles"] == 8


def test_done_never_rises(tmp_path, capsys):
    t = time_axis()
    columns = calibration(t, np.full_like(t, 1.8))
    columns["done"] = np.zeros_like(t)
    status, figures, error = measure(tmp_path, capsys, columns)
    assert status == 1
    assert "done never rises" in error
    assert not figures


def test_reset_never_released(tmp_path, capsys):
    t = time_axis()
    columns = calibration(t, np.full_like(t, 1.8))
    columns["rst_n"] = np.zeros_like(t)
    status, _, error = measure(tmp_path, capsys, columns)
    assert status == 1
    assert "rst_n never rises" in error


def test_done_too_late_for_the_window(tmp_path, capsys):
    t = time_axis()
    columns = calibration(t, np.full_like(t, 1.8), done=1550 * NS)
    status, _, error = measure(tmp_path, capsys, columns)
    assert status == 1
    assert "less than 100 ns" in error


def test_reset_code_checked(tmp_path, capsys):
    t = time_axis()
    columns = calibration(t, np.full_like(t, 1.8))
    columns["b0"] = np.full_like(t, 1.8)
    status, _, error = measure(tmp_path, capsys, columns)
    assert status == 1
    assert "reset code" in error


def test_bit_between_levels(tmp_path, capsys):
    t = time_axis()
    columns = calibration(t, np.full_like(t, 1.8))
    columns["b2"] = np.where(t > 1400 * NS, 0.95, columns["b2"])
    status, _, error = measure(tmp_path, capsys, columns)
    assert status == 1
    assert "b2" in error


def test_done_falls_again(tmp_path, capsys):
    t = time_axis()
    columns = calibration(t, np.full_like(t, 1.8))
    columns["done"] = np.where(t > 1590 * NS, 0, columns["done"])
    status, _, error = measure(tmp_path, capsys, columns)
    assert status == 1
    assert "fallen" in error


def test_missing_column(tmp_path, capsys):
    t = time_axis()
    columns = calibration(t, np.full_like(t, 1.8))
    del columns["b3"]
    status, _, error = measure(tmp_path, capsys, columns)
    assert status == 1
    assert "no column b3" in error


def test_command_line(tmp_path):
    t = time_axis()
    path = tmp_path / "calib.txt"
    write_table(path, "time", calibration(t, np.full_like(t, 1.8)))
    result = subprocess.run([sys.executable, "-m", "measure.calib", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == ["done_cycles = 13", "code = 13"]

    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, "-m", "measure.calib", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "line 501" in result.stderr
