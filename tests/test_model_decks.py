import math
from pathlib import Path

import pytest

from measure.wave import MeasureError
from model import decks

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("gain_lo, name", [(False, "p1db.sp"), (True, "p1db_lo.sp")])
def test_p1db_deck_is_the_bench_as_it_stands(gain_lo, name):
    text = decks.p1db_deck("/run/header.spice", "/run/cells.spice", gain_lo)
    lines = text.splitlines()
    bench = (decks.ROOT / "benches" / name).read_text().replace("$ROOT", str(decks.ROOT))
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert [lines[0]] + lines[3:] == bench.splitlines()
    assert "$ROOT" not in text
    assert f".include {decks.INCLUDE}/p1db_deck.inc" in lines
    assert decks.bench_param(name, text, "gain_lo_set") == int(gain_lo)


def test_p1db_deck_include_switches_after_the_trim():
    shared = (decks.INCLUDE / "p1db_deck.inc").read_text().splitlines()
    trim, switch, run = (shared.index(f".include {part}")
                         for part in ("trim.inc", "gain_lo.inc", "p1db_run.inc"))
    assert trim < switch < run
    assert "alter vgain_lo dc = $&vsup" in (decks.INCLUDE / "gain_lo.inc").read_text()


def test_bench_params():
    text = "title\n.param gain_lo_set=1 drive=2\n.param fin=2.44e9\n.include x.inc\n"
    assert decks.bench_param("x.sp", text, "drive") == 2.0
    assert decks.bench_param("x.sp", text, "gain_lo_set") == 1.0
    with pytest.raises(MeasureError, match="0 times"):
        decks.bench_param("x.sp", text, "tstep")
    with pytest.raises(MeasureError, match="2 times"):
        decks.bench_param("x.sp", text + ".param drive=1\n", "drive")
    with pytest.raises(MeasureError, match="not a number"):
        decks.bench_param("x.sp", text.replace("drive=2", "drive=high"), "drive")
    # a comment or an instance line does not count
    assert decks.bench_param("x.sp", text + "* drive=3\nXdut a b drive=4\n", "drive") == 2.0


def test_p1db_drive_of_both_benches():
    assert decks.p1db_drive(False) > 0
    assert decks.p1db_drive(True) >= decks.p1db_drive(False)


def test_block_decks_leave_out_the_top():
    decks_text = [decks.sweep_deck("h", "n"),
                  decks.output_deck("h", "n", [0.1, 0.2], [1, 17, 31], 17, ("g1", "g2")),
                  decks.gain_deck("h", "n", [-30, -20], complex(6e-3, 34e-3)),
                  decks.gain_deck("h", "n", [-30, -20], complex(6e-3, 34e-3), gain_lo=True)]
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
    # high gain: gain_lo stays at sources.inc's 0
    assert "gain_lo.inc" not in text
    assert "high gain" in text.splitlines()[0]


def test_gain_deck_ports_and_cells():
    text = decks.gain_deck("h", "n", [-30, -20], complex(6e-3, 34e-3))
    assert "Xgain vddc vssc in src gout bias gain_lo dump akiden_gain\n" in text
    assert "XWdump vdd dump akiden_bondwire n=1\n" in text
    assert "Xdut vdd 0 rf_in gout iref gain_lo model_gain_block\n" in text
    assert f".include {decks.INCLUDE}/sources.inc\n" in text
    assert (".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
            in text)


def test_gain_deck_in_low_gain():
    text = decks.gain_deck("h", "n", [-30, -20, -10], complex(6e-3, 34e-3), gain_lo=True)
    assert "low gain" in text.splitlines()[0]
    # gain_lo is raised before the operating point, so every run is in low gain
    switch = text.index(f".include {decks.INCLUDE}/gain_lo.inc\n")
    assert text.index(".control") < switch < text.index("\nop\n")
    assert "wrdata gain_lo.txt emf gout current\n" in text
    assert "wrdata gain.txt" not in text


def test_model_deck_modes():
    high = decks.model_deck("a.osdi", ".model akiden_fit akiden\n", 1.8, [0.1, 0.2], 17)
    low = decks.model_deck("a.osdi", ".model akiden_fit akiden\n", 1.8, [0.1, 0.2], 16,
                           gain_lo=1)
    assert "akiden_fit code=17 half=1 gain_lo=0\n" in high
    assert "wrdata model_p1db.txt emf out\n" in high
    assert "akiden_fit code=16 half=1 gain_lo=1\n" in low
    assert "wrdata model_p1db_lo.txt emf out\n" in low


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


KIT_BUFFER = """.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends sky130_fd_sc_hd__buf_2
"""


def test_kit_copies_match_the_library(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n" + KIT_BUFFER + ".subckt other a b\nR1 a b 1\n.ends\n")
    assert decks.kit_copies(netlist) == {"sky130_fd_sc_hd__buf_2"}
    netlist.write_text(KIT_BUFFER.replace("w=420000u", "w=840000u"))
    with pytest.raises(MeasureError, match="not the kit library's own"):
        decks.kit_copies(netlist)
    netlist.write_text(".subckt other a b\nR1 a b 1\n.ends\n")
    assert decks.kit_copies(netlist) == set()


def test_redefinition_fails_unless_named(tmp_path):
    deck = ("twice deck\n.subckt cell a\nR1 a 0 1\n.ends\n.subckt cell a\nR1 a 0 2\n.ends\n"
            "X1 a cell\nV1 a 0 1\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="redefinition"):
        decks.run_ngspice(deck, "twice", tmp_path)
    assert "v(a) = 1" in decks.run_ngspice(deck, "twice", tmp_path, {"cell"})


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
