import pytest

from measure.wave import MeasureError
from model import decks


def test_p1db_deck_is_the_bench_with_gout():
    text = decks.p1db_deck("/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0] == (decks.ROOT / "benches" / "p1db.sp").read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "$ROOT" not in text
    stimulus = next(i for i, line in enumerate(lines) if "p1db_stimulus.inc" in line)
    assert lines[stimulus + 1] == ".save v(xdut.gout)"
    run = next(i for i, line in enumerate(lines) if "p1db_run.inc" in line)
    assert lines[run + 2] == "wrdata gout.txt emf gout out"
    assert "set num_threads=1" in text


def test_output_deck_runs_each_code_once():
    text = decks.output_deck("h", "n", [0.1, 0.2, 0.4], [1, 17, 31])
    for code in (1, 17, 31):
        assert text.count(f"wrdata output_{code}.txt emf vin out") == 1
    assert "repeat 32" in text
    assert "tran 2p 15n 0 4p" in text
    assert "set num_threads=1" in text


def test_error_lines_fail_the_run(tmp_path):
    # a missing vector is only a warning to ngspice
    deck = ("broken deck\nV1 a 0 1\nR1 a 0 1\n.control\nset num_threads=1\nop\n"
            "print v(nowhere)\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        decks.run_ngspice(deck, "broken", tmp_path)


def test_clean_run_passes(tmp_path):
    deck = ("clean deck\nV1 a 0 1\nR1 a 0 1\n.control\nset num_threads=1\nop\n"
            "print v(a)\n.endc\n.end\n")
    assert "v(a) = 1" in decks.run_ngspice(deck, "clean", tmp_path)
