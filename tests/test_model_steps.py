import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.wave import MeasureError, read_table, step_peaks, write_table
from model import decks, fit
from model.steps import (FREQ, STEP, emf_of_dbm, p1db, p1db_point, step_means, step_tones,
                         stepped_pwl)

CASES = Path(__file__).parent / "cases"


def typed_steps():
    data = np.genfromtxt(CASES / "model_p1db_steps.csv", delimiter=",", skip_header=2)
    available, output = data[:, 0], data[:, 1]
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (available / 10))
    out = np.sqrt(2 * 50 * 1e-3 * 10 ** (output / 10))
    return emf, out


def stepped_table(path, amplitudes, gain, phase_deg=30.0):
    steps = len(amplitudes)
    t = np.arange(0, steps * STEP + 1e-15, 2e-12)
    index = np.clip(np.ceil(t / STEP - 1e-9).astype(int) - 1, 0, steps - 1)
    emf = np.asarray(amplitudes)[index] * np.sin(2 * np.pi * FREQ * t)
    out = (gain * np.asarray(amplitudes))[index] * np.sin(2 * np.pi * FREQ * t
                                                         + np.radians(phase_deg))
    write_table(path, "time", {"time": t, "emf": emf, "out": out})
    return read_table(path, "time")


def test_p1db_of_the_typed_steps():
    emf, out = typed_steps()
    lower, fraction, input_1db, output_1db = p1db_point(emf, out)
    assert lower == 28
    # by hand from the typed steps 28 and 29: 8.781 + (1 - 0.648) / (1.045 - 0.648) * 0.603
    assert output_1db == pytest.approx(9.3157, abs=5e-4)
    assert input_1db == pytest.approx(-6.1, abs=0.05)


def test_p1db_needs_compression():
    emf, out = typed_steps()
    with pytest.raises(MeasureError, match="no step compresses"):
        p1db(emf[:20], out[:20])


def test_p1db_right_after_the_first_step():
    emf = np.array([0.1, 0.2, 0.4])
    # gains 10, 8 and 5: 1.94 dB down at the second step, so a quarter of the way up
    fraction = (1 - 0) / (20 * np.log10(10 / 8))
    expected = 10 * np.log10(1e3 * 1.0 ** 2 / 100) + fraction * 20 * np.log10(1.6)
    assert p1db(emf, np.array([1.0, 1.6, 2.0])) == pytest.approx(expected, abs=1e-9)


def test_p1db_refuses_a_falling_source():
    emf, out = typed_steps()
    with pytest.raises(MeasureError, match="does not rise"):
        p1db(emf[::-1], out[::-1])


def test_stepped_source_levels():
    assert emf_of_dbm(-35) == pytest.approx(0.011247, rel=1e-4)
    text = stepped_pwl([0.1, 0.2])
    assert text == "pwl(0.0000n 0.1 5.0000n 0.1 5.0010n 0.2 10.0000n 0.2)"


def test_step_tones_amplitude_and_phase(tmp_path):
    amplitudes = [0.1, 0.2, 0.4]
    table = stepped_table(tmp_path / "steps.txt", amplitudes, gain=3.0)
    tones = step_tones(table, ["out"])
    assert np.abs(tones["emf"]) == pytest.approx(amplitudes, rel=1e-4)
    assert np.abs(tones["out"] / tones["emf"]) == pytest.approx([3.0] * 3, rel=1e-4)
    assert np.degrees(np.angle(tones["out"] / tones["emf"])) == pytest.approx([30.0] * 3,
                                                                            abs=0.01)


def test_step_tones_refuse_a_late_start(tmp_path):
    table = stepped_table(tmp_path / "steps.txt", [0.1, 0.2, 0.4], gain=1.0)
    table.columns["time"] = table.columns["time"] + 1e-9
    with pytest.raises(MeasureError, match="starts at"):
        step_tones(table, ["out"])


def test_step_peaks_of_known_waves(tmp_path):
    t = np.arange(0, 3 * STEP + 1e-15, 2e-12)
    index = np.clip(np.ceil(t / STEP - 1e-9).astype(int) - 1, 0, 2)
    wave = np.sin(2 * np.pi * FREQ * t)
    rising = np.array([0.5, 1.0, 2.0])[index] * wave
    # a negative offset that swings further below zero than above
    sagging = -1.2 + 0.3 * wave
    # one sample of settling early in the second step
    settling = 0.1 * wave
    settling[np.argmin(np.abs(t - 1.2 * STEP))] = -3.0
    write_table(tmp_path / "peaks.txt", "time",
                {"time": t, "rising": rising, "sagging": sagging, "settling": settling})
    peaks = step_peaks(read_table(tmp_path / "peaks.txt", "time"),
                       ["rising", "sagging", "settling"], STEP)
    assert peaks["rising"] == pytest.approx([0.5, 1.0, 2.0], rel=1e-3)
    assert peaks["sagging"] == pytest.approx([1.5, 1.5, 1.5], rel=1e-3)
    assert peaks["settling"] == pytest.approx([0.1, 3.0, 0.1], rel=1e-3)


def test_step_means_of_known_waves(tmp_path):
    t = np.arange(0, 3 * STEP + 1e-15, 2e-12)
    index = np.clip(np.ceil(t / STEP - 1e-9).astype(int) - 1, 0, 2)
    wave = np.sin(2 * np.pi * FREQ * t)
    # a class-B current: the half sine's mean is its peak over pi
    peak = np.array([1.0, 2.0, 4.0])[index]
    current = np.maximum(peak * wave, 0.0) + np.array([0.5, -0.5, 0.0])[index]
    write_table(tmp_path / "means.txt", "time", {"time": t, "current": current})
    means = step_means(read_table(tmp_path / "means.txt", "time"), ["current"])
    assert means["current"] == pytest.approx([1 / np.pi + 0.5, 2 / np.pi - 0.5, 4 / np.pi],
                                             rel=1e-3)


def test_step_peaks_refuse_a_missing_column_or_nan(tmp_path):
    table = stepped_table(tmp_path / "steps.txt", [0.1, 0.2, 0.4], gain=1.0)
    with pytest.raises(MeasureError):
        step_peaks(table, ["vds1"], STEP)
    table.columns["out"][len(table.x) // 2] = np.nan
    with pytest.raises(MeasureError, match="not finite in step 1"):
        step_peaks(table, ["out"], STEP)


def test_p1db_levels_follow_the_include():
    levels = decks.p1db_levels()
    assert len(levels) == 34
    assert levels[0] == pytest.approx(0.01125)
    assert levels[-1] == pytest.approx(0.50238)
    extended = decks.p1db_levels(extra=3)
    assert extended[:34] == levels
    assert extended[34] / extended[33] == pytest.approx(10 ** (1 / 20), rel=1e-3)


@pytest.mark.parametrize("gain_lo", [0, 1])
def test_model_in_ngspice_follows_the_fit(tmp_path, gain_lo):
    """The compiled model and model/fit.py give the same tone at every step, in either mode."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    terms = {"gain_gm_ms": 62.7, "gain_expand_per_v2": 0.76, "gain_sat_ma": 35.6,
             "gain_smooth": 2.0, "gain_pm_deg": -8.0, "gain_g_ms": 15.5, "gain_b_ms": -25.2,
             "gain_lo_gm_ms": 31.0, "gain_lo_expand_per_v2": 0.4, "gain_lo_sat_ma": 6.5,
             "gain_lo_smooth": 3.0, "gain_lo_pm_deg": -4.0, "gain_lo_g_ms": 15.9,
             "gain_lo_b_ms": -24.7,
             "in_g_ms": 6.1, "in_b_ms": 33.8, "in_dg_ms": -5.4, "in_db_ms": -13.6,
             "out_gain_db": 10.0, "out_gain_db_per_v": 2.5, "out_sat_v": 0.9,
             "out_sat_per_v": 0.15, "out_smooth": 2.1, "out_slope": 0.18, "out_pm_deg": -5.0,
             "mid0_v": 1.05, "step_mv": -8.8}
    vdd, code = 1.8, 17
    osdi = tmp_path / "akiden.osdi"
    subprocess.run(["openvaf", str(decks.ROOT / "model" / "akiden.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    levels = [emf_of_dbm(level) for level in range(-30, 7, 3)]
    decks.run_ngspice(decks.model_deck(osdi, fit.model_card(terms), vdd, levels, code,
                                       gain_lo=gain_lo), "model", tmp_path)
    table = "model_p1db_lo.txt" if gain_lo else "model_p1db.txt"
    tones = step_tones(read_table(tmp_path / table, "time"), ["out"])
    offset = fit.midpoint(terms, code, 1) - vdd / 2
    expected = fit.chain_amplitude(np.array(levels) / 2, fit.in_mode(terms, gain_lo), offset)
    assert 20 * np.log10(np.abs(tones["out"]) / expected) == pytest.approx(
        np.zeros(len(levels)), abs=0.02)
    # the modes differ by the ratio of their gm at small signal
    if gain_lo:
        high = fit.chain_amplitude(np.array(levels) / 2, terms, offset)
        assert 20 * np.log10(high[0] / expected[0]) == pytest.approx(
            20 * np.log10(62.7 / 31.0), abs=0.3)
