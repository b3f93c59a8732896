import math
from pathlib import Path

import pytest

from measure.wave import MeasureError
from model import decks

CASES = Path(__file__).parent / "cases"


def test_p1db_deck_is_the_bench_as_it_stands():
    text = decks.p1db_deck("/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    bench = (decks.ROOT / "benches" / "p1db.sp").read_text().replace("$ROOT", str(decks.ROOT))
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert [lines[0]] + lines[3:] == bench.splitlines()
    assert "$ROOT" not in text


def test_block_decks_leave_out_the_top():
    decks_text = [decks.sweep_deck("h", "n"),
                  decks.output_deck("h", "n", [0.1, 0.2], [1, 17, 31], 17, ("g1", "g2")),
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
    text = decks.output_deck("h", "n", [0.1, 0.2, 0.4], [1, 17, 31], 17, ("g1", "net_5_8"))
    for code in (1, 17, 31):
        assert text.count(f"wrdata output_{code}.txt emf vin iin out vds1 vgd1 vds2 vgd2") == 1
    # M1 from d1 to vss_pa, M2 from d2 to mid, each gate on its own net
    assert text.count("let vds1 = v(xdut.d1) - v(xdut.vss_pa)\n") == 3
    assert text.count("let vgd1 = v(xdut.xoutput.g1) - v(xdut.d1)\n") == 3
    assert text.count("let vds2 = v(xdut.d2) - v(xdut.mid)\n") == 3
    assert text.count("let vgd2 = v(xdut.xoutput.net_5_8) - v(xdut.d2)\n") == 3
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
    for label in ("total_admittance", "own_admittance", "gain_operating_point"):
        assert text.count(f'echo "{label}') == 1
    # M3's current on the operating point and in every step
    assert text.index("\nop\n") < text.index("ac lin 1")
    assert "wrdata gain.txt emf gout current\n" in text
    assert text.count(decks.M3_CURRENT) == 3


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


def test_gate_nets_of_the_schematic():
    assert decks.gate_nets(decks.ROOT / "spice" / "akiden_output.spice") == ("g1", "g2")


def test_gate_nets_of_an_extracted_cell():
    # fingers with drain and source either way round, a continued line, and the diode left out
    assert decks.gate_nets(CASES / "model_output_extracted.spice") == ("net_5_855", "net_121_175")


def test_gate_nets_refuse_two_gates_or_no_cell(tmp_path):
    text = (CASES / "model_output_extracted.spice").read_text()
    split = tmp_path / "split.spice"
    split.write_text(text.replace("X4 vss_pa net_5_855 d1", "X4 vss_pa net_9 d1"))
    with pytest.raises(MeasureError, match="2 gate nets"):
        decks.gate_nets(split)
    missing = tmp_path / "missing.spice"
    missing.write_text(text.replace("X1 d2 net_121_175 mid", "X1 d2 net_121_175 vdd")
                       .replace("X0 mid net_121_175 d2", "X0 vdd net_121_175 d2"))
    with pytest.raises(MeasureError, match="0 gate nets"):
        decks.gate_nets(missing)
    other = tmp_path / "other.spice"
    other.write_text(text.replace(".subckt akiden_output", ".subckt akiden_gain"))
    with pytest.raises(MeasureError, match="no subcircuit"):
        decks.gate_nets(other)
