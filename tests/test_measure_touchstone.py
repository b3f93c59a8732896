import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

from measure import touchstone
from measure.wave import read_table, run, write_table

ROOT = Path(__file__).parents[1]
CASE = ROOT / "tests" / "cases" / "measure" / "sparam_made_up.txt"


def low_gain(table):
    """The case with S21 halved, as the low-gain sweep."""
    columns = dict(table.columns)
    columns["s21"] = table.complex("s21") / 2
    return columns


def corners(tmp_path, *names, low=True):
    table = read_table(CASE, "frequency")
    for name in names:
        (tmp_path / "run" / name).mkdir(parents=True)
        shutil.copy(CASE, tmp_path / "run" / name / "sparam.txt")
        if low:
            write_table(tmp_path / "run" / name / "sparam_lo.txt", "frequency", low_gain(table))
    (tmp_path / "out").mkdir()


def convert(tmp_path, *names):
    return run(touchstone.main, [str(tmp_path / "run"), *names, "--out", str(tmp_path / "out")])


# The table runs from 0.05 to 12 GHz, and the file keeps 0.1 to 10 GHz.
def test_read_back(tmp_path, capsys):
    corners(tmp_path, "tt", "ff_hot")
    assert convert(tmp_path, "tt", "ff_hot") == 0, capsys.readouterr().err
    table = read_table(CASE, "frequency")
    kept = (table.x >= 0.1e9 * (1 - 1e-9)) & (table.x <= 10e9 * (1 + 1e-9))

    for corner in ("tt", "ff_hot"):
        for mode, name in (("hi", "sparam.txt"), ("lo", "sparam_lo.txt")):
            table = read_table(tmp_path / "run" / corner / name, "frequency")
            path = tmp_path / "out" / f"akiden_{corner}_{mode}.s2p"
            ntwk = skrf.Network(str(path))
            assert ntwk.port_names == ["rf_in", "rf_out"]
            assert np.allclose(ntwk.z0, 50)
            assert ntwk.f[0] == 0.1e9 and ntwk.f[-1] == 10e9
            assert np.allclose(ntwk.f, table.x[kept], rtol=1e-12)
            for row, col in ((0, 0), (0, 1), (1, 0), (1, 1)):
                expected = table.complex(f"s{row + 1}{col + 1}")[kept]
                assert np.allclose(ntwk.s[:, row, col], expected, rtol=1e-9, atol=1e-12)
            if mode == "lo":
                high = read_table(CASE, "frequency").complex("s21")[kept]
                assert np.allclose(ntwk.s[:, 1, 0], high / 2, rtol=1e-6)
            head = path.read_text().splitlines()[:2]
            assert head[0].startswith("!") and f"corner {corner}" in head[0]
            assert ("low gain" in head[0]) == (mode == "lo")
            assert "make touchstone" in head[1]


def test_command_line(tmp_path):
    corners(tmp_path, "ss_cold")
    result = subprocess.run([sys.executable, "-m", "measure.touchstone", str(tmp_path / "run"),
                             "ss_cold", "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "akiden_ss_cold_lo.s2p" in result.stdout
    assert (tmp_path / "out" / "akiden_ss_cold_hi.s2p").is_file()
    assert (tmp_path / "out" / "akiden_ss_cold_lo.s2p").is_file()


def test_missing_corner_fails(tmp_path, capsys):
    corners(tmp_path, "tt")
    assert convert(tmp_path, "tt", "ss_hot") == 1
    assert "does not exist" in capsys.readouterr().err


def test_short_sweep_fails(tmp_path, capsys):
    corners(tmp_path, "tt")
    table = read_table(CASE, "frequency")
    short = table.x <= 5e9
    write_table(tmp_path / "run" / "tt" / "sparam.txt", "frequency",
                {name: values[short] for name, values in table.columns.items()})
    assert convert(tmp_path, "tt") == 1
    assert "does not cover" in capsys.readouterr().err
    assert not (tmp_path / "out" / "akiden_tt_hi.s2p").exists()


def test_missing_low_gain_sweep_fails(tmp_path, capsys):
    corners(tmp_path, "tt", low=False)
    assert convert(tmp_path, "tt") == 1
    assert "sparam_lo.txt does not exist" in capsys.readouterr().err
