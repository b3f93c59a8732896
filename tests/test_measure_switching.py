import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import switching
from measure.wave import run, write_table

ROOT = Path(__file__).parents[1]
F0 = 2.44e9
VDD = 1.8
HIGH = 0.065
LOW = HIGH / 2
RAMP = 1e-9

# shorter windows than the deck's 150 ns, to keep the tables small
RISE, FALL, STOP = 15e-9, 95e-9, 175e-9
WINDOW = ["--min-window-ns", "70"]
# from each gain_lo crossing to the end of its window, 2 ns short of the next crossing
RISE_WINDOW = FALL - RISE - 2e-9
FALL_WINDOW = STOP - FALL - RAMP / 2 - 1 / (2 * F0)


def time_axis(stop, largest=10e-12, seed=3):
    rng = np.random.default_rng(seed)
    count = int(stop / largest * 1.5)
    increments = np.where(rng.random(count) < 0.7, largest, rng.uniform(0.1e-12, largest, count))
    t = np.concatenate(([0.0], np.cumsum(increments)))
    return t[t <= stop]


def table(edges=((RISE, 7e-9), (FALL, 2e-9)), level=HIGH, toggled=LOW, lead=None,
          mid_bumps=(), stop=STOP, largest=10e-12):
    """gain_lo toggled at each edge's ramp start, with the envelope after it approaching
    its new level exponentially from the gain_lo crossing, half way up the 1 ns ramp.

    gain_lo starts low. The envelope starts at level, or approaches it from lead = (amplitude,
    time constant), and moves to toggled after the first edge and back after the second.
    Each mid bump is a Gaussian (centre, height) of 8 ns width.
    """
    t = time_axis(stop, largest)
    gain_lo = np.zeros_like(t)
    if lead is None:
        amplitude = np.full_like(t, level)
    else:
        amplitude = level + (lead[0] - level) * np.exp(-t / lead[1])
    state = 0
    for start, tau in edges:
        ramp = np.clip((t - start) / RAMP, 0, 1)
        gain_lo += VDD * (ramp if state == 0 else -ramp)
        state = 1 - state
        target = toggled if state else level
        crossing = start + RAMP / 2
        after = t >= crossing
        initial = np.interp(crossing, t, amplitude)
        amplitude[after] = target + (initial - target) * np.exp(-(t[after] - crossing) / tau)

    phase = 2 * np.pi * F0 * t
    mid = 0.9 + 0.02 * np.cos(phase + 0.4)
    for centre, height in mid_bumps:
        mid = mid + height * np.exp(-((t - centre) / 8e-9) ** 2)
    return {
        "time": t,
        "rf_out": amplitude * np.cos(phase + 1.1) + 0.003 * np.cos(2 * phase) + 0.01,
        "gain_lo": gain_lo,
        "mid": mid,
    }


def measure(tmp_path, capsys, data, *options):
    path = tmp_path / "switching.txt"
    write_table(path, "time", data)
    status = run(switching.main, [str(path), "--vdd", str(VDD), *options])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.splitlines() if " = " in line)}
    return status, figures, captured.err


def final_level(tau, initial, target, stop):
    """The envelope's mean over the 5 ns up to stop, both from the gain_lo crossing."""
    return target + (initial - target) * tau / 5e-9 * (math.exp(-(stop - 5e-9) / tau)
                                                      - math.exp(-stop / tau))


def settle_time(tau, initial, target, stop):
    """Time from the crossing to the 0.2 dB band about the final level."""
    final = final_level(tau, initial, target, stop)
    bound = final * 10 ** (0.01 if initial > final else -0.01)
    return tau * math.log((initial - target) / (bound - target))


def step_db(low_final, high_final):
    return 20 * math.log10(high_final / low_final)


def settle_to_lo(tau, high=HIGH, low=LOW, window=RISE_WINDOW):
    return settle_time(tau, high, low, window)


def settle_to_hi(tau, high=HIGH, low=LOW, window=FALL_WINDOW):
    return settle_time(tau, low, high, window)


def power_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


# The 0.2 dB band is reached 3.76 time constants after a 6 dB fall and 3.09 after a 6 dB rise.
@pytest.mark.parametrize("tau_lo, tau_hi", [(7e-9, 2e-9), (12e-9, 0.5e-9)])
def test_known_settling(tmp_path, capsys, tau_lo, tau_hi):
    data = table(((RISE, tau_lo), (FALL, tau_hi)))
    status, figures, error = measure(tmp_path, capsys, data, *WINDOW)
    assert status == 0, error
    assert figures["settle_to_lo_ns"] == pytest.approx(settle_to_lo(tau_lo) * 1e9, abs=0.05)
    assert figures["settle_to_hi_ns"] == pytest.approx(settle_to_hi(tau_hi) * 1e9, abs=0.05)
    low = final_level(tau_lo, HIGH, LOW, RISE_WINDOW)
    assert figures["step_db"] == pytest.approx(step_db(low, HIGH), abs=1e-3)
    assert figures["to_lo_before_dbm"] == pytest.approx(power_dbm(HIGH), abs=1e-3)
    assert figures["to_lo_after_dbm"] == pytest.approx(power_dbm(low), abs=1e-3)
    assert figures["to_hi_before_dbm"] == pytest.approx(power_dbm(low), abs=1e-3)
    assert figures["to_hi_after_dbm"] == pytest.approx(power_dbm(HIGH), abs=1e-3)


def test_falling_edge_first(tmp_path, capsys):
    data = table(((RISE, 3e-9), (FALL, 9e-9)), level=LOW, toggled=HIGH)
    data["gain_lo"] = VDD - data["gain_lo"]
    status, figures, error = measure(tmp_path, capsys, data, *WINDOW)
    assert status == 0, error
    expected = settle_to_hi(3e-9, window=RISE_WINDOW)
    assert figures["settle_to_hi_ns"] == pytest.approx(expected * 1e9, abs=0.05)
    expected = settle_to_lo(9e-9, window=FALL_WINDOW)
    assert figures["settle_to_lo_ns"] == pytest.approx(expected * 1e9, abs=0.05)
    low = final_level(9e-9, HIGH, LOW, FALL_WINDOW)
    assert figures["step_db"] == pytest.approx(step_db(low, HIGH), abs=1e-3)


# a 10 dB step needs 4.53 time constants to come within 0.2 dB on the way down
def test_other_step(tmp_path, capsys):
    low = HIGH / 10 ** 0.5
    data = table(toggled=low)
    status, figures, error = measure(tmp_path, capsys, data, *WINDOW)
    assert status == 0, error
    assert figures["settle_to_lo_ns"] == pytest.approx(settle_to_lo(7e-9, low=low) * 1e9,
                                                       abs=0.05)
    assert figures["settle_to_hi_ns"] == pytest.approx(settle_to_hi(2e-9, low=low) * 1e9,
                                                       abs=0.05)
    assert figures["step_db"] == pytest.approx(10, abs=1e-3)


# mid carries 20 mV of ripple at the carrier, which averages out over each period
@pytest.mark.parametrize("first, second, expected", [(1.5e-3, -2.5e-3, 2.5), (3e-3, -1e-3, 3.0)])
def test_mid_excursion(tmp_path, capsys, first, second, expected):
    bumps = ((RISE + 20e-9, first), (FALL + 25e-9, second))
    status, figures, error = measure(tmp_path, capsys, table(mid_bumps=bumps), *WINDOW)
    assert status == 0, error
    assert figures["mid_excursion_mv"] == pytest.approx(expected, rel=1e-3)


# A 4 mV shift long before the first edge is part of the level that the edge starts from.
def test_mid_offset_before_edge(tmp_path, capsys):
    bumps = ((RISE + 20e-9, 1.5e-3), (FALL + 25e-9, -2.5e-3))
    data = table(mid_bumps=bumps)
    data["mid"] = data["mid"] + 2e-3 * (1 + np.tanh((data["time"] - 5e-9) / 0.5e-9))
    status, figures, error = measure(tmp_path, capsys, data, *WINDOW)
    assert status == 0, error
    assert figures["mid_excursion_mv"] == pytest.approx(2.5, rel=1e-3)


def failure(tmp_path, capsys, data, *options):
    status, figures, error = measure(tmp_path, capsys, data, *options)
    assert status == 1
    assert figures == {}
    return error


@pytest.mark.parametrize("column", ["rf_out", "gain_lo", "mid"])
def test_missing_column_fails(tmp_path, capsys, column):
    data = table()
    del data[column]
    assert f"no column {column}" in failure(tmp_path, capsys, data, *WINDOW)


def test_no_edge_fails(tmp_path, capsys):
    data = table(())
    assert "0 rising edges" in failure(tmp_path, capsys, data, *WINDOW)


def test_low_gain_lo_swing_fails(tmp_path, capsys):
    data = table()
    data["gain_lo"] = 0.5 * data["gain_lo"]
    assert "0 rising edges" in failure(tmp_path, capsys, data, *WINDOW)


def test_second_rising_edge_fails(tmp_path, capsys):
    data = table(((10e-9, 2e-9), (40e-9, 2e-9), (80e-9, 2e-9)))
    assert "2 rising edges" in failure(tmp_path, capsys, data, *WINDOW)


def test_second_falling_edge_fails(tmp_path, capsys):
    data = table(((10e-9, 2e-9), (40e-9, 2e-9), (80e-9, 2e-9)))
    data["gain_lo"] = VDD - data["gain_lo"]
    assert "2 falling edges" in failure(tmp_path, capsys, data, *WINDOW)


def test_unsettled_envelope_fails(tmp_path, capsys):
    data = table(((RISE, 40e-9), (FALL, 2e-9)))
    assert "has not settled by the end of the window" in failure(tmp_path, capsys, data, *WINDOW)


def test_unsettled_tone_before_first_edge_fails(tmp_path, capsys):
    data = table(lead=(0.2 * HIGH, 5e-9))
    assert "has not settled before the edge" in failure(tmp_path, capsys, data, *WINDOW)


def test_short_window_fails(tmp_path, capsys):
    assert "shorter than 140 ns" in failure(tmp_path, capsys, table())


def test_short_last_window_fails(tmp_path, capsys):
    data = table(stop=150e-9)
    assert "shorter than 70 ns" in failure(tmp_path, capsys, data, *WINDOW)


def test_short_lead_fails(tmp_path, capsys):
    data = table(((4e-9, 7e-9), (FALL, 2e-9)))
    assert "lies outside the envelope" in failure(tmp_path, capsys, data, *WINDOW)


def test_no_step_fails(tmp_path, capsys):
    data = table(toggled=0.95 * HIGH)
    assert "does not fall by 1 dB" in failure(tmp_path, capsys, data, *WINDOW)


def test_wrong_direction_fails(tmp_path, capsys):
    data = table(toggled=2 * HIGH)
    assert "does not fall by 1 dB" in failure(tmp_path, capsys, data, *WINDOW)


def test_coarse_step_fails(tmp_path, capsys):
    data = table(largest=40e-12)
    assert "too coarse" in failure(tmp_path, capsys, data, *WINDOW)


def test_silent_output_fails(tmp_path, capsys):
    data = table()
    data["rf_out"] = np.zeros_like(data["time"])
    assert "no tone" in failure(tmp_path, capsys, data, *WINDOW)


def test_deck_timing_and_command_line(tmp_path):
    data = table(((25e-9, 7e-9), (175e-9, 2e-9)), stop=325e-9)
    write_table(tmp_path / "switching.txt", "time", data)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "measure.switching"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["settle_to_lo_ns", "settle_to_hi_ns", "step_db", "mid_excursion_mv",
                             "to_lo_before_dbm", "to_lo_after_dbm", "to_hi_before_dbm",
                             "to_hi_after_dbm"]
    assert float(figures["settle_to_lo_ns"]) == pytest.approx(settle_to_lo(7e-9) * 1e9, abs=0.05)

    environment.pop("SIGNOFF_VDD")
    result = subprocess.run([sys.executable, "-m", "measure.switching"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_VDD" in result.stderr
    assert result.stdout == ""
