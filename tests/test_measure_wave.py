import math
from pathlib import Path

import numpy as np
import pytest

from measure import wave
from measure.wave import MeasureError

CASES = Path(__file__).parent / "cases" / "measure"
F0 = 2.44e9


def uneven_time(stop, seed=1, largest=4e-12):
    # mostly the largest step, with runs of short ones as after a breakpoint
    rng = np.random.default_rng(seed)
    count = int(stop / largest * 2) + 10
    steps = np.where(rng.random(count) < 0.75, largest, rng.uniform(0.02, 1.0, count) * largest)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


# reader

def test_reads_ngspice_complex_pair():
    # written by ngspice-45 wrdata from an AC run of a 1 kohm, 1 nF low-pass
    table = wave.read_table(CASES / "rc_lowpass_ac.txt", "frequency")
    f = table.x
    expected = 1 / (1 + 2j * np.pi * f * 1e3 * 1e-9)
    assert np.allclose(table.complex("gain"), expected, rtol=1e-6)


def test_reads_real_columns_and_lowers_names(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time  OUT  i_stack\n 0 1 2\n 1e-9 3 4\n")
    table = wave.read_table(path, "time")
    assert list(table.real("out")) == [1, 3]
    assert list(table.real("i_stack")) == [2, 4]


def test_write_read_round_trip(tmp_path):
    path = tmp_path / "s.txt"
    f = np.array([1e9, 2e9])
    wave.write_table(path, "frequency", {"frequency": f, "s21": np.array([1 + 2j, -3 - 4j]),
                                         "k": np.array([5.0, 6.0])})
    table = wave.read_table(path, "frequency")
    assert np.allclose(table.complex("s21"), [1 + 2j, -3 - 4j])
    assert np.allclose(table.real("k"), [5, 6])


@pytest.mark.parametrize("name", ["garbled_fields.txt", "nan_value.txt", "stray_text.txt"])
def test_bad_cases_fail(name):
    with pytest.raises(MeasureError):
        wave.read_table(CASES / name, "time")


@pytest.mark.parametrize("text", [
    "",
    " time out\n",
    " time out\n 0 1\n",
    " time out\n 0 1\n 1e-9 inf\n",
    " time out\n 0 1\n 2e-9 1\n 1e-9 1\n",
    " frequency out\n 0 1\n 1 1\n",
    " time out mid out\n 0 1 2 3\n 1 1 2 3\n",
])
def test_unusable_tables_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        wave.read_table(path, "time")


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        wave.read_table(tmp_path / "none.txt", "time")
    path = tmp_path / "t.txt"
    path.write_text(" time out\n 0 1\n 1 2\n")
    table = wave.read_table(path, "time")
    with pytest.raises(MeasureError, match="no column mid"):
        table.real("mid")
    with pytest.raises(MeasureError, match="real"):
        table.complex("out")


# tone

def test_tone_amplitude_and_phase_on_uneven_steps():
    t = uneven_time(5e-9)
    phase = 0.7
    x = 0.1 + 0.7 * np.cos(2 * np.pi * F0 * t + phase) + 0.05 * np.cos(4 * np.pi * F0 * t)
    stop = t[-1] - 0.37e-12
    start = wave.whole_periods_start(stop, 3e-9, F0)
    amplitude = wave.tone(t, x, F0, start, stop)
    assert abs(20 * math.log10(abs(amplitude) / 0.7)) < 0.01
    assert abs(np.angle(amplitude) - phase) < 1e-3


def test_tone_separates_close_tones():
    t = uneven_time(70e-9, seed=3)
    x = 0.1 * np.cos(2 * np.pi * 2.42e9 * t) + 3e-4 * np.cos(2 * np.pi * 2.38e9 * t)
    amplitude = abs(wave.tone(t, x, 2.38e9, 20e-9, 70e-9))
    assert abs(20 * math.log10(amplitude / 3e-4)) < 0.01


def test_whole_periods_start():
    start = wave.whole_periods_start(5e-9, 3e-9, F0)
    assert math.isclose((5e-9 - start) * F0, 7)


def test_tone_refuses_bad_windows():
    t = uneven_time(5e-9)
    x = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError, match="whole"):
        wave.tone(t, x, F0, 1e-9, 3.5e-9)
    with pytest.raises(MeasureError, match="not covered"):
        wave.tone(t, x, F0, 3e-9, 3e-9 + 10 / F0)
    coarse = np.linspace(0, 5e-9, 100)
    with pytest.raises(MeasureError, match="coarse"):
        wave.tone(coarse, np.cos(2 * np.pi * F0 * coarse), F0, 1e-9, 1e-9 + 5 / F0)


# powers

def test_powers_into_50_ohm():
    assert math.isclose(wave.dbm(wave.load_power(1.0)), 10.0)
    assert math.isclose(wave.dbm(wave.available_power(2.0)), 10.0)
    with pytest.raises(MeasureError):
        wave.dbm(0.0)


def test_average():
    t = np.linspace(0, 1e-6, 1001)
    assert math.isclose(wave.average(t, 3 * t / 1e-6, 0.5e-6, 1e-6), 2.25)


# crossings

def pulses():
    # rises at 10, 30 ns and falls at 20, 40 ns, 1 ns edges
    t = np.linspace(0, 50e-9, 5001)
    x = np.interp(t, [0, 10e-9, 11e-9, 20e-9, 21e-9, 30e-9, 31e-9, 40e-9, 41e-9, 50e-9],
                  [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
    return t, x


def test_rising_and_falling_crossings():
    t, x = pulses()
    rising = wave.crossings(t, x, 0.9, rising=True, hysteresis=0.18)
    falling = wave.crossings(t, x, 0.9, rising=False, hysteresis=0.18)
    assert np.allclose(rising, [10.5e-9, 30.5e-9], atol=1e-12)
    assert np.allclose(falling, [20.5e-9, 40.5e-9], atol=1e-12)


def test_crossings_ignore_chatter_inside_the_band():
    t, x = pulses()
    x = x + np.where((t > 5e-9) & (t < 6e-9), 0.95 - x, 0) * (np.arange(len(t)) % 2)
    assert len(wave.crossings(t, x, 0.9, rising=True, hysteresis=0.18)) == 2


def test_crossings_follow_a_level_array():
    t = np.linspace(0, 10e-9, 1001)
    level = np.where(t < 5e-9, 0.5, 1.0)
    x = np.full_like(t, 0.7)
    assert np.allclose(wave.crossings(t, x, level, rising=False, hysteresis=0.1), [4.994e-9],
                       rtol=0, atol=1e-13)
    assert len(wave.crossings(t, x, level, rising=True, hysteresis=0.1)) == 0


# command line helpers

def test_data_path(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        wave.data_path(None, "p1db.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wave.data_path(None, "p1db.txt") == tmp_path / "p1db.txt"
    assert wave.data_path("x.txt", "p1db.txt") == Path("x.txt")


def test_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert wave.supply(None) == 1.71
    assert wave.supply(1.89) == 1.89
    monkeypatch.setenv("SIGNOFF_VDD", "nope")
    with pytest.raises(MeasureError):
        wave.supply(None)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError):
        wave.supply(None)


def test_figure_format_and_non_finite(capsys):
    wave.figure("gain_db", 20.123456789)
    wave.figure("code", np.int64(17))
    assert capsys.readouterr().out == "gain_db = 20.1235\ncode = 17\n"
    with pytest.raises(MeasureError):
        wave.figure("gain_db", float("nan"))


def test_run_turns_errors_into_exit_status(capsys):
    def broken(argv):
        raise MeasureError("no data")
    assert wave.run(broken, []) == 1
    assert "no data" in capsys.readouterr().err
