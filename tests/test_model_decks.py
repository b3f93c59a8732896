import math

import pytest

from measure.wave import MeasureError
from model import decks


def test_p1db_deck_is_the_bench_as_it_stands():
    text = decks.p1db_deck("/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    bench = (decks.ROOT / "benches" / "p1db.sp").read_text().replace("$ROOT", str(decks.ROOT))
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert [lines[0]] + lines[3:] == bench.splitlines()
    assert "$ROOT" not in text


def test_block_decks_leave_out_the_top():
    decks_text = [decks.sweep_deck("h", "n"),
                  decks.output_deck("h", "n", [0.1, 0.2], [1, 17, 31], 17),
                  decks.gain_deck("h", "n", [-30, -20], complex(6e-3, 34e-3))]
    for text in decks_text:
        assert "akiden_top" not in text
        assert "p1db" not in text
        assert "set num_threads=1" in text


def test_sweep_deck_covers_every_code():
    text = decks.sweep_deck("h", "n")
    assert "repeat 32" in text
    assert text.count('echo "mid_sweep') == 2
    assert "tran" not in text


def test_output_deck_runs_each_code_once():
    text = decks.output_deck("h", "n", [0.1, 0.2, 0.4], [1, 17, 31], 17)
    for code in (1, 17, 31):
        assert text.count(f"wrdata output_{code}.txt emf vin iin out") == 1
    assert "tran 2p 15n 0 4p" in text
    # the admittance and the drive scale come from the trimmed code
    head = text[:text.index("ac lin 1")]
    assert head.rsplit("let setcode = ", 1)[1].startswith("17\n")
    assert "echo \"input_admittance" in text


def test_gain_deck_stand_in():
    text = decks.gain_deck("h", "n", [-30, -20, -10], complex(5e-3, 2 * math.pi * 2.44e9 * 2e-12))
    assert "Rstandin standin 0 200\n" in text
    assert "Cstandin standin 0 2e-12\n" in text
    assert "tran 2p 15n 0 4p" in text
    for label in ("total_admittance", "own_admittance"):
        assert text.count(f'echo "{label}') == 1


@pytest.mark.parametrize("standin", [complex(-1e-3, 30e-3), complex(5e-3, -30e-3)])
def test_gain_deck_refuses_a_load_without_resistor_and_capacitor(standin):
    with pytest.raises(MeasureError, match="stand for it"):
        decks.gain_deck("h", "n", [-30, -20], standin)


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
