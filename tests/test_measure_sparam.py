import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import sparam
from measure.wave import run, write_table

ROOT = Path(__file__).parents[1]

# S11 0.3, S22 0.2, S12 0.01, S21 10 give |delta| 0.04 and K 4.358
S11, S22, S12, S21 = 0.3, 0.2, 0.01, 10.0


def sweep(low=0.05e9, high=12e9):
    logarithmic = np.logspace(np.log10(low), np.log10(high), 81)
    band = np.round(np.arange(2.38e9, 2.5001e9, 10e6))
    f = np.unique(np.concatenate((logarithmic, band, [0.06e9, 0.12e9, 0.3e9, 5e9, 9.5e9, 11e9])))
    f = f[np.concatenate(([True], np.diff(f) > 1e-6 * f[1:]))]
    return f[(f >= low) & (f <= high)]


def columns(f):
    # opposite phases keep S12 S21 real, so delta and K stay flat
    delay = np.exp(-2j * np.pi * f * 0.1e-9)
    return {"frequency": f,
            "s11": np.full(len(f), S11, dtype=complex),
            "s21": S21 * delay,
            "s12": S12 * delay.conj(),
            "s22": np.full(len(f), S22, dtype=complex)}


def measure(tmp_path, data, capsys):
    path = tmp_path / "sparam.txt"
    write_table(path, "frequency", data)
    status = run(sparam.main, [str(path)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


def set_at(data, freq, name, value):
    index = int(np.argmin(abs(data["frequency"] - freq)))
    assert abs(data["frequency"][index] - freq) < 1e-3 * freq
    data[name][index] = value


def test_flat_two_port(tmp_path, capsys):
    status, figures, _ = measure(tmp_path, columns(sweep()), capsys)
    assert status == 0
    assert figures["s21_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["k_min"] == pytest.approx(4.358, abs=1e-4)
    assert figures["delta_max"] == pytest.approx(0.04, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)


def test_s21_interpolated_between_points(tmp_path, capsys):
    f = np.logspace(8, 10, 41)
    assert not np.any(abs(f - 2.44e9) < 1e6)
    data = columns(f)
    data["s21"] = data["s21"] * (1 + 0.1 * (f - 2.44e9) / 1e9)
    _, figures, _ = measure(tmp_path, data, capsys)
    assert figures["s21_db"] == pytest.approx(20.0, abs=1e-3)


# With S12 0.05 the point gives K 1.0636 and |delta| 0.44, with 0.03 it gives
# 1.5460 and 0.24, and the out-of-band points at 0.08 would give 0.886 and 0.74.
@pytest.mark.parametrize("low_end, high_end", [(0.05, 0.03), (0.03, 0.05)])
def test_worst_stability_point_in_either_order(tmp_path, capsys, low_end, high_end):
    data = columns(sweep())
    data["s12"] = np.full(len(data["frequency"]), S12, dtype=complex)
    data["s21"] = np.full(len(data["frequency"]), S21, dtype=complex)
    set_at(data, 0.12e9, "s12", low_end)
    set_at(data, 9.5e9, "s12", high_end)
    set_at(data, 0.06e9, "s12", 0.08)
    set_at(data, 11e9, "s12", 0.08)
    _, figures, _ = measure(tmp_path, data, capsys)
    assert figures["k_min"] == pytest.approx(1.0636, abs=1e-4)
    assert figures["delta_max"] == pytest.approx(0.44, abs=1e-4)
    worst_ghz = 0.12 if low_end > high_end else 9.5
    assert figures["k_min_ghz"] == pytest.approx(worst_ghz, rel=1e-6)
    assert figures["delta_max_ghz"] == pytest.approx(worst_ghz, rel=1e-6)


# K and |delta| can be worst at different points: S11 0.9, S22 -0.9 and S12 0.001
# give K 2.62 and |delta| 0.82, against 1.0636 and 0.44 where S12 is 0.05.
@pytest.mark.parametrize("k_at, delta_at", [(0.3e9, 5e9), (5e9, 0.3e9)])
def test_k_and_delta_worst_apart(tmp_path, capsys, k_at, delta_at):
    data = columns(sweep())
    data["s12"] = np.full(len(data["frequency"]), S12, dtype=complex)
    data["s21"] = np.full(len(data["frequency"]), S21, dtype=complex)
    set_at(data, k_at, "s12", 0.05)
    set_at(data, delta_at, "s11", 0.9)
    set_at(data, delta_at, "s22", -0.9)
    set_at(data, delta_at, "s12", 0.001)
    _, figures, _ = measure(tmp_path, data, capsys)
    assert figures["k_min"] == pytest.approx(1.0636, abs=1e-4)
    assert figures["delta_max"] == pytest.approx(0.82, abs=1e-4)
    assert figures["k_min_ghz"] == pytest.approx(k_at / 1e9, rel=1e-6)
    assert figures["delta_max_ghz"] == pytest.approx(delta_at / 1e9, rel=1e-6)


# each port's worst point in the band, with the other port left at its flat value
@pytest.mark.parametrize("port, other, flat", [("s11", "s22", S22), ("s22", "s11", S11)])
@pytest.mark.parametrize("first, last", [(0.25, 0.2), (0.2, 0.25)])
def test_worst_match_point_in_either_order(tmp_path, capsys, port, other, flat, first, last):
    data = columns(sweep())
    data[port] = np.full(len(data["frequency"]), 0.1, dtype=complex)
    set_at(data, 2.41e9, port, first)
    set_at(data, 2.47e9, port, last)
    set_at(data, 2.39e9, port, 0.7)
    set_at(data, 2.49e9, port, 0.7)
    _, figures, _ = measure(tmp_path, data, capsys)
    assert figures[f"{port}_max_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-4)
    assert figures[f"{other}_max_db"] == pytest.approx(20 * np.log10(flat), abs=1e-4)


def edge_sweep():
    """Log sweep with points inside the band but none on its edges."""
    band = 2.405e9 + 10e6 * np.arange(8)
    return np.unique(np.concatenate((np.logspace(np.log10(0.05e9), np.log10(12e9), 81), band)))


# |S21| 10 + 5 per GHz and |S22| 0.2 + 0.1 per GHz from 2.44 GHz, held beyond 1 and 4 GHz, so
# that the edges' linear interpolation is exact. The edges give 9.8 and 10.2, and the points
# inside alone would give 9.825 and 10.175.
def test_flatness_and_output_match_at_interpolated_edges(tmp_path, capsys):
    f = edge_sweep()
    offset = (np.clip(f, 1e9, 4e9) - 2.44e9) / 1e9
    data = columns(f)
    data["s21"] = (10 + 5 * offset) * np.exp(-2j * np.pi * f * 0.1e-9)
    data["s22"] = (0.2 + 0.1 * offset).astype(complex)
    status, figures, error = measure(tmp_path, data, capsys)
    assert status == 0, error
    assert figures["s21_flatness_db"] == pytest.approx(20 * np.log10(10.2 / 9.8), abs=1e-4)
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(0.204), abs=1e-4)


def test_flat_two_port_has_no_ripple(tmp_path, capsys):
    _, figures, _ = measure(tmp_path, columns(sweep()), capsys)
    assert figures["s21_flatness_db"] == pytest.approx(0, abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)


# S21 of 10 with a bump to 15 at 5 GHz, a point of the sweep
def test_s21_peak(tmp_path, capsys):
    data = columns(sweep())
    f = data["frequency"]
    data["s21"] = data["s21"] * (1 + 0.5 * np.exp(-((f - 5e9) / 1e9) ** 2))
    _, figures, _ = measure(tmp_path, data, capsys)
    assert figures["s21_peak_ghz"] == pytest.approx(5.0, rel=1e-6)
    assert figures["s21_peak_db"] == pytest.approx(20 * np.log10(15), abs=1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_s21_peak_at_either_end_of_the_sweep(tmp_path, capsys, rising):
    data = columns(sweep())
    f = data["frequency"]
    slope = f / f[-1] if rising else f[0] / f
    data["s21"] = data["s21"] * (1 + slope)
    status, figures, error = measure(tmp_path, data, capsys)
    assert status == 0, error
    assert figures["s21_peak_ghz"] == pytest.approx((f[-1] if rising else f[0]) / 1e9, rel=1e-5)
    assert figures["s21_peak_db"] == pytest.approx(20 * np.log10(20), abs=1e-4)


@pytest.mark.parametrize("low, high", [(0.2e9, 12e9), (0.05e9, 9e9), (2.42e9, 12e9)])
def test_short_sweep_fails(tmp_path, capsys, low, high):
    status, _, error = measure(tmp_path, columns(sweep(low, high)), capsys)
    assert status == 1
    assert "does not cover" in error


def test_missing_and_real_columns_fail(tmp_path, capsys):
    data = columns(sweep())
    del data["s12"]
    status, _, error = measure(tmp_path, data, capsys)
    assert status == 1
    data = columns(sweep())
    data["s21"] = data["s21"].real
    status, _, error = measure(tmp_path, data, capsys)
    assert status == 1


def test_unilateral_network_fails(tmp_path, capsys):
    data = columns(sweep())
    data["s12"] = np.zeros(len(data["frequency"]), dtype=complex)
    status, _, error = measure(tmp_path, data, capsys)
    assert status == 1


def test_command_line(tmp_path):
    path = tmp_path / "sparam.txt"
    write_table(path, "frequency", columns(sweep()))
    result = subprocess.run([sys.executable, "-m", "measure.sparam", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "s21_db = 20" in result.stdout

    path.write_text(path.read_text().replace("e+09", "e+O9", 1))
    result = subprocess.run([sys.executable, "-m", "measure.sparam", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not numeric" in result.stderr


def test_missing_file_fails(tmp_path, capsys):
    assert run(sparam.main, [str(tmp_path / "none.txt")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_low_gain_figures_and_step(tmp_path, capsys):
    write_table(tmp_path / "sparam.txt", "frequency", columns(sweep()))
    low = columns(sweep())
    low["s21"] = low["s21"] / 2
    low["s11"] = np.full(len(low["frequency"]), 0.1, dtype=complex)
    write_table(tmp_path / "sparam_lo.txt", "frequency", low)
    status = run(sparam.main, [str(tmp_path / "sparam.txt"), "--low-gain", "sparam_lo.txt"])
    lines = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert status == 0
    assert figures["s21_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["s21_db_lo"] == pytest.approx(20 - 20 * np.log10(2), abs=1e-4)
    assert figures["step_db"] == pytest.approx(20 * np.log10(2), abs=1e-4)
    assert figures["s11_max_db_lo"] == pytest.approx(-20.0, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    names = [line.split(" = ")[0] for line in lines]
    assert names[-1] == "step_db"
    assert names[len(names) // 2:-1] == [f"{name}_lo" for name in names[:len(names) // 2]]


def test_missing_low_gain_sweep_fails(tmp_path, capsys):
    write_table(tmp_path / "sparam.txt", "frequency", columns(sweep()))
    assert run(sparam.main, [str(tmp_path / "sparam.txt"), "--low-gain", "sparam_lo.txt"]) == 1
    assert "does not exist" in capsys.readouterr().err
