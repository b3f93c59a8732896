import numpy as np
import pytest

from measure import trim_yield
from measure.wave import run


def write_corner(root, corner, codes, offsets):
    folder = root / corner
    for index, (code, offset) in enumerate(zip(codes, offsets), 1):
        sample = folder / f"{corner}_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(
            f"done_cycles = 13\ncode = {code}\nmid_error_mv = {abs(offset)}\n"
            f"mid_offset_mv = {offset}\nuntrimmed_error_mv = 70\n")
    return folder


def measure(capsys, *folders):
    status = run(trim_yield.main, [str(folder) for folder in folders])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_two_corners_inside(tmp_path, capsys):
    cold = write_corner(tmp_path, "ss_cold", [4, 5, 4, 5, 4], [-2, 3, 1, -4, 0.5])
    fast = write_corner(tmp_path, "ff_cold", [24, 25, 26, 25, 24], [1, 2, -3, 0, 4])
    status, out, error = measure(capsys, cold, fast)
    assert status == 0, error
    sigma = np.std([24, 25, 26, 25, 24], ddof=1)
    assert f"| ff_cold | 5 | code | 24.800 | {sigma:.3f} | 24 | 26 |" in out
    assert "| ss_cold | 5 | mid_offset_mv | -0.300 |" in out
    assert "lies within 2 to 29" in out


# 27, 28 and 29 have mean 28 and sigma 1, so mean + 3 sigma is 31
@pytest.mark.parametrize("codes", [[27, 28, 29], [29, 28, 27]])
def test_spread_past_the_top_fails(tmp_path, capsys, codes):
    cold = write_corner(tmp_path, "ss_cold", [4, 5, 4], [0, 1, 2])
    fast = write_corner(tmp_path, "ff_cold", codes, [0, 1, 2])
    status, _, error = measure(capsys, cold, fast)
    assert status == 1
    assert "ff_cold code 25.00 to 31.00" in error


def test_spread_past_the_bottom_fails(tmp_path, capsys):
    cold = write_corner(tmp_path, "ss_cold", [2, 3, 4], [0, 1, 2])
    status, _, error = measure(capsys, cold)
    assert status == 1
    assert "ss_cold code 0.00 to 6.00" in error


def test_missing_or_broken_log_fails(tmp_path, capsys):
    cold = write_corner(tmp_path, "ss_cold", [4, 5, 4], [0, 1, 2])
    (cold / "ss_cold_sample_2" / "post.log").unlink()
    status, _, error = measure(capsys, cold)
    assert status == 1
    assert "does not exist" in error

    fast = write_corner(tmp_path, "ff_cold", [24, 25, 24], [0, 1, 2])
    (fast / "ff_cold_sample_3" / "post.log").write_text("code = 24\nerror: no done edge\n")
    status, _, error = measure(capsys, fast)
    assert status == 1
    assert "line 2" in error


def test_too_few_samples_fail(tmp_path, capsys):
    cold = write_corner(tmp_path, "ss_cold", [4], [0])
    status, _, error = measure(capsys, cold)
    assert status == 1
    assert "two or more" in error
