import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import p1db
from measure.wave import run, write_table

ROOT = Path(__file__).parents[1]
F0 = 2.44e9
STEP = 5e-9
VDD = 1.8


def time_axis(steps, seed=5):
    rng = np.random.default_rng(seed)
    stop = steps * STEP
    count = int(stop / 4e-12 * 1.5)
    increments = np.where(rng.random(count) < 0.7, 4e-12, rng.uniform(0.05e-12, 4e-12, count))
    t = np.concatenate(([0.0], np.cumsum(increments)))
    t = np.concatenate((t[t < stop], STEP * np.arange(1, steps + 1)))
    return np.unique(t)


# Peak device voltage of each step k, as (start, rise per step). Over ten steps vgd1 is the
# worst at step 8 (1.93 V) and vds4 at step 9 (2.09 V).
STRESS = {"vds1": (0.90, 0.08), "vgd1": (0.97, 0.12), "vds2": (0.95, 0.06), "vgd2": (0.40, 0.05),
          "vds3": (0.60, 0.03), "vgd3": (0.70, 0.05), "vds4": (0.02, 0.23), "vgd4": (0.30, 0.04),
          "vds4b": (0.02, 0.22), "vgd4b": (0.30, 0.04), "vds4c": (0.50, 0.03), "vgd4c": (0.90, 0.01)}
SETTLING = 1e-9


def stress_peaks(steps, scale=1.0):
    k = np.arange(steps)
    return {name: scale * (start + rise * k) for name, (start, rise) in STRESS.items()}


def stress_waves(t, index, phase, peaks):
    """Clipped tones whose largest magnitude in step k is exactly peaks[name][k].

    The clipped tops last about 75 ps a period, so the 4 ps samples always land on them. The
    gate-drain voltages peak on their negative side. vds3 sits at 0.8 of its peak but for the
    first nanosecond of each step, where it settles from above.
    """
    waves = {}
    for number, (name, values) in enumerate(peaks.items()):
        tone = 1.2 * np.cos(phase + 0.3 * number)
        shape = np.clip(tone, -1, 0.5) if name.startswith("vgd") else np.clip(tone, -0.3, 1)
        waves[name] = values[index] * shape
    settled = t - index * STEP > SETTLING
    waves["vds3"] = waves["vds3"] * np.where(settled, 0.8, 1)
    return waves


def stepped(compression, available_dbm, gain_db=20.0, stress_scale=1.0):
    """A stepped-amplitude run with the given compression per step."""
    steps = len(compression)
    t = time_axis(steps)
    index = np.clip(np.ceil(t / STEP - 1e-9).astype(int) - 1, 0, steps - 1)
    available = 1e-3 * 10 ** (np.asarray(available_dbm) / 10)
    output = available * 10 ** ((gain_db - np.asarray(compression)) / 10)
    emf = np.sqrt(8 * 50 * available)[index]
    vout = np.sqrt(2 * 50 * output)[index]
    phase = 2 * np.pi * F0 * t
    current = 6e-3 + 0.2e-3 * np.arange(steps)
    i_stack = current[index]
    m1 = (1e-3 + 0.5e-3 * np.arange(steps))[index]
    m2 = m1 * np.where(index == 0, 0.9, 0.5)
    swing = 0.3e-3 * (index + 1)
    density = (0.2e-3 * (np.arange(steps) + 1))[index]
    data = {
        "time": t,
        "emf": emf * np.cos(phase),
        "out": vout * (np.cos(phase + 2.5) + 0.1 * np.cos(2 * phase) + 0.05 * np.cos(3 * phase)),
        "i_stack": i_stack + 0.3 * i_stack * np.cos(2 * phase + 0.4),
        "v_co1": 50 * m1 * np.cos(phase + 1.0),
        "v_co2": 50 * m2 * np.cos(phase + 1.3),
        "id_gain": 4e-3 - swing * np.cos(phase + 0.2),
        "i_load": 5 * density * np.sqrt(2) * np.cos(phase + 0.7),
    }
    data.update(stress_waves(t, index, phase, stress_peaks(steps, stress_scale)))
    return data, output, current


def measure(tmp_path, capsys, data, *options):
    path = tmp_path / "p1db.txt"
    write_table(path, "time", data)
    status = run(p1db.main, [str(path), "--vdd", str(VDD), "--load-width-um", "5", *options])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.splitlines() if " = " in line)}
    return status, figures, captured.err


AVAILABLE = -25 + 2 * np.arange(10)

CELLS = """.subckt akiden_other a b
XRl a b sky130_fd_pr__res_generic_po w=2 l=3
.ends akiden_other
.subckt akiden_gain vdd vss in src out bias
XRl vdd out sky130_fd_pr__res_generic_po w=5 l=8.3
.ends akiden_gain
"""


# Crossing between steps 6 and 7: at a quarter of the way the P1dB step is 6,
# at two thirds it is 7. id_gain dips to 4 - 0.3 (k + 1) mA in step k, and the
# 5 um load carries 0.2 (k + 1) mA/um rms.
@pytest.mark.parametrize("upper_compression, fraction, nearest", [(1.6, 0.25, 6), (1.1, 2 / 3, 7)])
def test_known_compression(tmp_path, capsys, upper_compression, fraction, nearest):
    compression = [0, 0, 0, 0, 0.1, 0.3, 0.8, upper_compression, 3, 5]
    data, output, current = stepped(compression, AVAILABLE)
    status, figures, error = measure(tmp_path, capsys, data)
    assert status == 0, error

    output_dbm = 10 * np.log10(output / 1e-3)
    expected = output_dbm[6] + fraction * (output_dbm[7] - output_dbm[6])
    assert figures["op1db_dbm"] == pytest.approx(expected, abs=0.005)
    assert figures["gain_ss_db"] == pytest.approx(20.0, abs=0.005)

    efficiency = 100 * output / (VDD * current)
    expected = efficiency[6] + fraction * (efficiency[7] - efficiency[6])
    assert figures["drain_eff_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["gain_id_min_ma"] == pytest.approx(4 - 0.3 * (nearest + 1), abs=0.005)
    assert figures["m2_m1_ratio"] == pytest.approx(0.9, abs=1e-3)
    assert figures["load_rms_ma_um"] == pytest.approx(0.2 * (7 + fraction), rel=2e-3)
    assert figures["load_rms_last_ma_um"] == pytest.approx(2.0, rel=2e-3)
    assert figures["last_compression_db"] == pytest.approx(5.0, abs=0.005)


def at_p1db(values, fraction):
    return values[6] + fraction * (values[7] - values[6])


# P1dB lies between steps 6 and 7, where vgd1 is the worst of the eight at 1.69 + 0.12 f V.
@pytest.mark.parametrize("upper_compression, fraction", [(1.6, 0.25), (1.1, 2 / 3)])
def test_stress_at_p1db_and_last_step(tmp_path, capsys, upper_compression, fraction):
    compression = [0, 0, 0, 0, 0.1, 0.3, 0.8, upper_compression, 3, 5]
    data, _, _ = stepped(compression, AVAILABLE)
    status, figures, error = measure(tmp_path, capsys, data)
    assert status == 0, error

    assert figures["ip1db_dbm"] == pytest.approx(-13 + 2 * fraction, abs=1e-4)
    peaks = stress_peaks(10)
    for device in ("m1", "m2", "m3", "m4"):
        for voltage in ("vds", "vgd"):
            values = peaks[f"{voltage}{device[1:]}"]
            name = f"{device}_{voltage}"
            assert figures[f"{name}_p1db_v"] == pytest.approx(at_p1db(values, fraction), abs=1e-5)
            assert figures[f"{name}_last_v"] == pytest.approx(values[-1], abs=1e-5)
    # vds3 reaches its peak only while it settles
    assert figures["m3_vds_last_v"] == pytest.approx(0.87, abs=1e-5)
    assert figures["m4_vds_last_v"] == pytest.approx(2.09, abs=1e-5)
    assert figures["stress_p1db_v"] == pytest.approx(1.69 + 0.12 * fraction, abs=1e-5)


# The worst voltage goes from vgd1's 1.93 V at step 8 (-9 dBm) to vds4's 2.09 V at step 9
# (-7 dBm), so it reaches 1.95 V an eighth of the way, at -8.75 dBm. The input P1dB lies a
# quarter of the way from -13 dBm to -11 dBm.
def test_overdrive_crossing(tmp_path, capsys):
    compression = [0, 0, 0, 0, 0.1, 0.3, 0.8, 1.6, 3, 5]
    data, _, _ = stepped(compression, AVAILABLE)
    status, figures, error = measure(tmp_path, capsys, data)
    assert status == 0, error
    assert figures["overdrive_in_dbm"] == pytest.approx(-8.75, abs=1e-4)
    assert figures["overdrive_past_p1db_db"] == pytest.approx(3.75, abs=1e-4)
    assert "overdrive_above_dbm" not in figures


def test_overdrive_not_reached(tmp_path, capsys):
    compression = [0, 0, 0, 0, 0.1, 0.3, 0.8, 1.6, 3, 5]
    data, _, _ = stepped(compression, AVAILABLE, stress_scale=0.9)
    status, figures, error = measure(tmp_path, capsys, data)
    assert status == 0, error
    assert figures["overdrive_above_dbm"] == pytest.approx(-7, abs=1e-4)
    assert figures["m4_vds_last_v"] == pytest.approx(0.9 * 2.09, abs=1e-5)
    assert "overdrive_in_dbm" not in figures
    assert "overdrive_past_p1db_db" not in figures


def test_overdrive_in_first_step_fails(tmp_path, capsys):
    data, _, _ = stepped([0, 0, 0.5, 1.5, 3], AVAILABLE[:5], stress_scale=2.1)
    status, figures, error = measure(tmp_path, capsys, data)
    assert status == 1
    assert "first step" in error
    assert figures == {}


@pytest.mark.parametrize("column", ["vds1", "vgd3", "vgd4", "vgd4c"])
def test_missing_stress_column_fails(tmp_path, capsys, column):
    data, _, _ = stepped([0, 0, 0.5, 1.5, 3], AVAILABLE[:5])
    del data[column]
    status, figures, error = measure(tmp_path, capsys, data)
    assert status == 1
    assert f"device stress columns {column}" in error
    assert figures == {}


def test_expansion_before_compression(tmp_path, capsys):
    compression = [0, -0.2, -0.4, -0.2, 0.5, 1.5, 3]
    data, output, _ = stepped(compression, AVAILABLE[:7])
    status, figures, _ = measure(tmp_path, capsys, data)
    output_dbm = 10 * np.log10(output / 1e-3)
    assert status == 0
    assert figures["op1db_dbm"] == pytest.approx((output_dbm[4] + output_dbm[5]) / 2, abs=0.005)


def test_no_compression_fails(tmp_path, capsys):
    data, _, _ = stepped([0, 0, 0.1, 0.3, 0.6, 0.9], AVAILABLE[:6])
    status, figures, error = measure(tmp_path, capsys, data)
    assert status == 1
    assert "op1db_dbm" not in figures
    assert "1 dB" in error


def test_wrong_frequency_or_silent_source_fails(tmp_path, capsys):
    data, _, _ = stepped([0, 0, 0.5, 1.5, 3], AVAILABLE[:5])
    status, _, error = measure(tmp_path, capsys, data, "--freq", "1.22e9")
    assert status == 1
    assert "emf in step 0 carries no tone" in error
    data["emf"] = np.where(data["time"] <= STEP, 0, data["emf"])
    status, _, error = measure(tmp_path, capsys, data)
    assert status == 1
    assert "emf in step 0 carries no tone" in error


def test_negative_stack_current_fails(tmp_path, capsys):
    data, _, _ = stepped([0, 0, 0.5, 1.5, 3], AVAILABLE[:5])
    data["i_stack"] = -data["i_stack"]
    status, _, error = measure(tmp_path, capsys, data)
    assert status == 1
    assert "i_stack" in error


def test_falling_input_fails(tmp_path, capsys):
    data, _, _ = stepped([0, 0, 0.5, 1.5, 3], [-20, -18, -18, -16, -14])
    status, _, error = measure(tmp_path, capsys, data)
    assert status == 1
    assert "does not rise" in error


def test_missing_column_fails(tmp_path, capsys):
    data, _, _ = stepped([0, 0, 0.5, 1.5, 3], AVAILABLE[:5])
    del data["v_co2"]
    status, _, error = measure(tmp_path, capsys, data)
    assert status == 1
    assert "v_co2" in error


def test_wrong_step_length_fails(tmp_path, capsys):
    data, _, _ = stepped([0, 0, 0.5, 1.5, 3], AVAILABLE[:5])
    status, _, _ = measure(tmp_path, capsys, data, "--step-ns", "30")
    assert status == 1


def test_command_line(tmp_path):
    data, _, _ = stepped([0, 0, 0.5, 1.5, 3], AVAILABLE[:5])
    write_table(tmp_path / "p1db.txt", "time", data)
    (tmp_path / "cells.spice").write_text(CELLS)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "measure.p1db"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "load_rms_last_ma_um = 0.9999" in result.stdout
    stress = [f"{device}_{voltage}" for device in ("m1", "m2", "m3", "m4", "m4b", "m4c")
              for voltage in ("vds", "vgd")]
    assert [line.split(" = ")[0] for line in lines] == [
        "op1db_dbm", "gain_ss_db", "drain_eff_pct", "gain_id_min_ma", "m2_m1_ratio",
        "load_rms_ma_um", "load_rms_last_ma_um", "last_compression_db", "ip1db_dbm",
        *(f"{name}_p1db_v" for name in stress), *(f"{name}_last_v" for name in stress),
        "stress_p1db_v", "overdrive_above_dbm"]

    text = (tmp_path / "p1db.txt").read_text().splitlines()
    text[100] = text[100][:30]
    (tmp_path / "p1db.txt").write_text("\n".join(text))
    result = subprocess.run([sys.executable, "-m", "measure.p1db"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "line 101" in result.stderr


def test_load_width_from_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    assert p1db.load_width(tmp_path / "cells.spice") == 5
    (tmp_path / "cells.spice").write_text(CELLS.replace("w=5 l=8.3", "l=8.3"))
    with pytest.raises(p1db.MeasureError, match="no width"):
        p1db.load_width(tmp_path / "cells.spice")
    with pytest.raises(p1db.MeasureError, match="does not exist"):
        p1db.load_width(tmp_path / "none.spice")


def test_supply_from_file(tmp_path, capsys):
    data, output, current = stepped([0, 0, 0.5, 1.5, 3], AVAILABLE[:5])
    write_table(tmp_path / "p1db.txt", "time", data)
    (tmp_path / "held_vdd.txt").write_text("1.71\n")
    status = run(p1db.main, [str(tmp_path / "p1db.txt"), "--load-width-um", "5",
                             "--vdd-file", "held_vdd.txt"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    efficiency = 100 * output / (1.71 * current)
    assert float(figures["drain_eff_pct"]) == pytest.approx((efficiency[2] + efficiency[3]) / 2,
                                                            rel=1e-3)

    (tmp_path / "held_vdd.txt").write_text("vdd\n")
    status = run(p1db.main, [str(tmp_path / "p1db.txt"), "--load-width-um", "5",
                             "--vdd-file", "held_vdd.txt"])
    assert status == 1
    assert "not a supply voltage" in capsys.readouterr().err
