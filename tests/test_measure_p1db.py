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


def stepped(compression, available_dbm, gain_db=20.0):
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
    assert [line.split(" = ")[0] for line in lines] == [
        "op1db_dbm", "gain_ss_db", "drain_eff_pct", "gain_id_min_ma", "m2_m1_ratio",
        "load_rms_ma_um", "load_rms_last_ma_um", "last_compression_db"]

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
