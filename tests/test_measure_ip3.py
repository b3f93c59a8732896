import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import ip3
from measure.wave import run, write_table

ROOT = Path(__file__).parents[1]


def peak(dbm):
    """Peak voltage that puts dbm into 50 ohm."""
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def two_tone(path, tones_dbm, im3_dbm, stop=72e-9, seed=7):
    rng = np.random.default_rng(seed)
    count = int(stop / 4e-12 * 1.5)
    steps = np.where(rng.random(count) < 0.7, 4e-12, rng.uniform(0.05e-12, 4e-12, count))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= stop]
    lower_tone, upper_tone = tones_dbm
    lower_im3, upper_im3 = im3_dbm
    out = (peak(lower_tone) * np.cos(2 * np.pi * 2.42e9 * t + 0.3)
           + peak(upper_tone) * np.cos(2 * np.pi * 2.46e9 * t + 1.1)
           + peak(lower_im3) * np.cos(2 * np.pi * 2.38e9 * t + 2.0)
           + peak(upper_im3) * np.cos(2 * np.pi * 2.50e9 * t - 0.7)
           + 0.05 * np.cos(2 * np.pi * 4.88e9 * t) + 0.2)
    write_table(path, "time", {"time": t, "out": out})


def pair(tmp_path, high_im3, low_im3, tones=(-10.0, -11.0)):
    """Runs 6 dB apart, the tones following one for one."""
    two_tone(tmp_path / "ip3_30.txt", tones, high_im3)
    two_tone(tmp_path / "ip3_36.txt", (tones[0] - 6, tones[1] - 6), low_im3, seed=8)
    return [str(tmp_path / "ip3_30.txt"), str(tmp_path / "ip3_36.txt")]


def measure(capsys, argv):
    status = run(ip3.main, argv)
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.splitlines() if " = " in line)}
    return status, figures, captured


# Lower side: tone -10, IM3 -60 gives OIP3 15 dBm. Upper side: tone -11, IM3
# -57 gives 12 dBm. The worse side is taken in both orders.
@pytest.mark.parametrize("high_im3, low_im3, tones, oip3, dbc", [
    ((-60, -57), (-78, -75), (-10.0, -11.0), 12.0, -46.0),
    ((-57, -60), (-75, -78), (-11.0, -10.0), 12.0, -46.0),
])
def test_worse_side(tmp_path, capsys, high_im3, low_im3, tones, oip3, dbc):
    status, figures, captured = measure(capsys, pair(tmp_path, high_im3, low_im3, tones))
    assert status == 0, captured.err
    assert figures["oip3_dbm"] == pytest.approx(oip3, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(dbc, abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.005)


def test_equal_tones(tmp_path, capsys):
    status, figures, _ = measure(capsys, pair(tmp_path, (-56, -58), (-74, -76), (-8.0, -8.0)))
    assert status == 0
    assert figures["oip3_dbm"] == pytest.approx(-8 + 48 / 2, abs=0.01)


# The upper side is the worse one at -30 dBm and sets the slope, whatever
# the lower side does: slopes of 2, 3, 3.25, 3.35 and 2.65 on that side.
@pytest.mark.parametrize("low_im3, given", [
    ((-77.5, -69.0), False),
    ((-71.5, -75.0), True),
    ((-77.5, -76.5), True),
    ((-77.5, -77.1), False),
    ((-77.5, -72.9), False),
])
def test_slope_gate(tmp_path, capsys, low_im3, given):
    high_im3 = (-59.5, -57)
    status, figures, captured = measure(capsys, pair(tmp_path, high_im3, low_im3))
    assert status == 0
    worse = low_im3[1]
    assert figures["im3_slope"] == pytest.approx((-57 - worse) / 6, abs=0.005)
    assert ("oip3_dbm" in figures) == given
    if not given:
        assert "No OIP3" in captured.out
        assert all(" = " in line or "=" not in line for line in captured.out.splitlines())


def test_missing_second_file_fails(tmp_path, capsys):
    paths = pair(tmp_path, (-60, -57), (-78, -75))
    Path(paths[1]).unlink()
    status, _, captured = measure(capsys, paths)
    assert status == 1
    assert "does not exist" in captured.err
    status, _, _ = measure(capsys, paths[:1])
    assert status == 1


def test_short_run_fails(tmp_path, capsys):
    paths = pair(tmp_path, (-60, -57), (-78, -75))
    two_tone(Path(paths[1]), (-16, -17), (-78, -75), stop=60e-9)
    status, _, captured = measure(capsys, paths)
    assert status == 1
    assert "not covered" in captured.err


def test_linear_output_fails(tmp_path, capsys):
    paths = pair(tmp_path, (-60, -57), (-78, -75))
    t = np.linspace(0, 72e-9, 30001)
    out = 0.1 * np.cos(2 * np.pi * 2.42e9 * t) + 0.1 * np.cos(2 * np.pi * 2.46e9 * t)
    write_table(Path(paths[0]), "time", {"time": t, "out": out})
    status, _, _ = measure(capsys, paths)
    assert status == 1


def test_command_line(tmp_path):
    paths = pair(tmp_path, (-60, -57), (-78, -75))
    command = [sys.executable, "-m", "measure.ip3", *paths]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "oip3_dbm = 12" in result.stdout

    text = Path(paths[1]).read_text().replace("out", "vout", 1)
    Path(paths[1]).write_text(text)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no column out" in result.stderr
