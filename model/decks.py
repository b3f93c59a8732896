"""ngspice decks of the model bench, and the runner that checks them."""

import math
import os
import re
import subprocess
from pathlib import Path

from measure.wave import MeasureError
from model.steps import FREQ, STEP, emf_of_dbm, stepped_pwl

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "include"
SOURCE_OHM = 110

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Output stage with its bias, package and tanks; L1 stays as the gain stage's end of the drive.
# Vsense carries the current into akiden_output's input alone, without L1's.
OUTPUT_BLOCK = """.subckt model_output_block vdd vss gin rf_out iref b0 b1 b2 b3 b4 half
Vsense gin gate 0
Xoutput vdd_pa vssc vss_pa gate vb1 vg2 d1 d2 mid out akiden_output
Xmirror vddc vssc iref vb1 vbgain akiden_mirror
Xdac vddc vssc b0 b1 b2 b3 b4 half vg2 akiden_dac
XWvdd vdd vddc akiden_bondwire n=1
XWvdd_pa vdd vdd_pa akiden_bondwire n=2
XWvss vssc vss akiden_bondwire n=2
XWvss_pa vss_pa vss akiden_bondwire n=3
XWout out rf_out akiden_bondwire n=1
XL1 vddc gin vssc akiden_ind_onchip l={ind_l1}
XL2 d1 mid vss_pa akiden_ind_onchip l={ind_l2}
XL3 vdd_pa d2 vss_pa akiden_ind_onchip l={ind_l3}
.ends model_output_block
"""

# Gain stage with its input match, degeneration wire, L1 and bias, on its own package wires.
# The mirror's copy for M1 goes into a diode finger like the one in M1's array. dump has a
# bond wire of its own to the board's vdd, as in akiden_top.
GAIN_BLOCK = """.subckt model_gain_block vdd vss rf_in gout iref gain_lo
Xgain vddc vssc in src gout bias gain_lo dump akiden_gain
Xmirror vddc vssc iref vb1 bias akiden_mirror
XMd1 vb1 vb1 vssc vssc sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XWvdd vdd vddc akiden_bondwire n=1
XWvss vssc vss akiden_bondwire n=2
XWdump vdd dump akiden_bondwire n=1
XWsrc src vss akiden_bondwire n=1
XWin in_board in akiden_bondwire n=1
XL1 vddc gout vssc akiden_ind_onchip l={ind_l1}
XLg rf_in in_board akiden_ind_board l={ind_lg}
.ends model_gain_block
"""

# the kit's cells, for the gain stage's pin buffer and inverter
CELL_LIBRARY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELL_PREFIX = "sky130_fd_sc_hd__"

DC_BLOCK_F = 1e-9

# The gain stage is simulated from its schematic, so M3 keeps its own name.
M3_CURRENT = "@m.xdut.xgain.xm3.msky130_fd_pr__nfet_01v8[id]"

WRITE = "set wr_singlescale\nset wr_vecnames\n"


def kit(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def transient(steps):
    return f"tran 2p {steps * STEP * 1e9:g}n 0 4p\n"


def p1db_bench(gain_lo=False):
    """Name and text of benches/p1db.sp, or of benches/p1db_lo.sp in low gain."""
    name = "p1db_lo.sp" if gain_lo else "p1db.sp"
    return name, (ROOT / "benches" / name).read_text()


def bench_param(name, text, param):
    """The value of a .param that a bench sets exactly once."""
    found = [value for line in text.splitlines() if re.match(r"\.param\b", line, re.IGNORECASE)
             for value in re.findall(rf"\b{param}\s*=\s*([^\s{{}}]+)", line)]
    if len(found) != 1:
        raise MeasureError(f"benches/{name} sets {param} {len(found)} times, once was expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"benches/{name} sets {param} to {found[0]}, not a number")


def p1db_drive(gain_lo=False):
    """Factor on the stimulus's emf in benches/p1db.sp, or p1db_lo.sp in low gain."""
    name, text = p1db_bench(gain_lo)
    drive = bench_param(name, text, "drive")
    if not drive > 0:
        raise MeasureError(f"benches/{name} sets drive to {drive:g}")
    return drive


def p1db_deck(header, netlist, gain_lo=False):
    """benches/p1db.sp, or benches/p1db_lo.sp in low gain, as it stands behind the kit and
    the cells."""
    name, text = p1db_bench(gain_lo)
    if bench_param(name, text, "gain_lo_set") != int(gain_lo):
        raise MeasureError(f"benches/{name} does not set gain_lo_set to {int(gain_lo)}")
    if "$ROOT/benches/include/p1db_deck.inc" not in text:
        raise MeasureError(f"benches/{name} no longer includes p1db_deck.inc")
    shared = (INCLUDE / "p1db_deck.inc").read_text()
    for part in ("p1db_run.inc", "gain_lo.inc"):
        if not re.search(rf"^\.include\s+{part}\s*$", shared, re.MULTILINE):
            raise MeasureError(f"p1db_deck.inc no longer includes {part}")
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
    lines.insert(1, kit(header, netlist).rstrip())
    return "\n".join(lines) + "\n"


def output_head(header, netlist, title):
    return f"""{title}
{kit(header, netlist)}.include {ROOT}/spice/akiden_inductors.spice
.include {INCLUDE}/sources.inc

{OUTPUT_BLOCK}
Xdut vdd 0 gin rf_out iref b0 b1 b2 b3 b4 half model_output_block
"""


def sweep_deck(header, netlist):
    """Output stage alone, midpoint at every code with the half-unit off and on."""
    return output_head(header, netlist, "Akiden model fit, midpoint against code") + f"""
* the gain stage's load resistance on the drive side, and 50 ohm load
Rsrc gin vdd {SOURCE_OHM}
Rl rf_out 0 50

.control
set num_threads=1
setplot const
let sweep = 0
repeat 32
  let setcode = sweep
.include {INCLUDE}/set_code.inc
  alter vhalf dc = 0
  op
  let level = v(xdut.mid)
  set level = $&level
  setplot const
  echo "mid_sweep $&sweep 0 $level"
  alter vhalf dc = $&vsup
  op
  let level = v(xdut.mid)
  set level = $&level
  setplot const
  echo "mid_sweep $&sweep 1 $level"
  destroy all
  let sweep = sweep + 1
end
.endc
.end
"""


def gate_nets(netlist, cell="akiden_output"):
    """Gate nets of M1 (drain d1, source vss_pa) and M2 (drain d2, source mid) in cell.

    An extracted cell renumbers its devices and names its inner nets by position, so the
    gates are found from the fingers' drain and source nets, in either order.
    """
    text = Path(netlist).read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MeasureError(f"{netlist} holds no subcircuit {cell}")
    gates = {("d1", "vss_pa"): set(), ("d2", "mid"): set()}
    for line in found.group(0).lower().splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xm" or "nfet" not in words[5]:
            continue
        drain, gate, source = words[1:4]
        for pair, nets in gates.items():
            if {drain, source} == set(pair):
                nets.add(gate)
    names = []
    for (drain, source), nets in gates.items():
        if len(nets) != 1:
            raise MeasureError(f"{cell} in {netlist} has {len(nets)} gate nets on its nfets from "
                               f"{drain} to {source}, one was expected")
        names.append(nets.pop())
    return tuple(names)


def output_deck(header, netlist, levels_v, codes, trimmed, gates):
    """Output stage alone, driven in steps at each code, with the current into its input.

    levels_v are the small-signal peak amplitudes wanted at gin. The source sits
    behind the gain stage's load resistance and L1, and its scale comes from an
    AC run at the trimmed code, which also gives the input admittance. gates are
    M1's and M2's gate nets inside akiden_output, for the devices' Vds and Vgd.
    """
    gate1, gate2 = (f"v(xdut.xoutput.{name})" for name in gates)
    runs = []
    for code in codes:
        runs.append(f"""
* drive at code {code}
let setcode = {code}
.include {INCLUDE}/set_code.inc
alter vhalf dc = $&vsup
{transient(len(levels_v))}let emf = v(e1) - v(vdd)
let vin = v(gin)
let iin = v.xdut.vsense#branch
let out = v(rf_out)
let vds1 = v(xdut.d1) - v(xdut.vss_pa)
let vgd1 = {gate1} - v(xdut.d1)
let vds2 = v(xdut.d2) - v(xdut.mid)
let vgd2 = {gate2} - v(xdut.d2)
{WRITE}wrdata output_{code}.txt emf vin iin out vds1 vgd1 vds2 vgd2
destroy all
""")
    return output_head(header, netlist, "Akiden model fit, output stage alone at 2.44 GHz") + f"""
* drive behind the gain stage's load resistance, and 50 ohm load
Vamp amp 0 {stepped_pwl(levels_v)}
Vscale scale 0 1
Bemf e1 vdd V = v(scale)*v(amp)*sin(6.283185307*{FREQ:g}*time)
Vtest e2 e1 dc 0 ac 1
Rsrc e2 gin {SOURCE_OHM}
Rl rf_out 0 50

.save v(e1) v(vdd) v(gin) v(rf_out) v.xdut.vsense#branch
.save v(xdut.d1) v(xdut.d2) v(xdut.mid) v(xdut.vss_pa) {gate1} {gate2}

.control
set num_threads=1

* small-signal input admittance and drive scale at the trimmed code
let setcode = {trimmed}
.include {INCLUDE}/set_code.inc
alter vhalf dc = $&vsup
ac lin 1 {FREQ:g} {FREQ:g}
let admittance = v.xdut.vsense#branch/v(gin)
let conductance = real(admittance)
let susceptance = imag(admittance)
echo "input_admittance $&conductance $&susceptance"
let transfer = 1/mag(v(gin))
set scale = $&transfer
setplot const
destroy all
alter vscale dc = $scale
{"".join(runs)}.endc
.end
"""


def admittance_probe(label):
    """AC run at the test frequency that echoes the admittance at gout under label."""
    return f"""ac lin 1 {FREQ:g} {FREQ:g}
let admittance = 1/v(gout)
let conductance = real(admittance)
let susceptance = imag(admittance)
echo "{label} $&conductance $&susceptance"
destroy all
"""


def gain_deck(header, netlist, levels_dbm, standin, gain_lo=False):
    """Gain stage alone from a 50 ohm source, into a stand-in for the output stage's input.

    standin is the output stage's small-signal input admittance (S), built as a resistor
    and a capacitor behind a DC block. AC runs give the admittance at gout with the stand-in
    in place and with it lifted, then the drive steps. With gain_lo the stage runs in low
    gain throughout, and the steps go to gain_lo.txt rather than gain.txt.
    """
    if not (standin.real > 0 and standin.imag > 0):
        raise MeasureError(f"the output stage's input admittance {1e3 * standin:.3f} mS has no "
                           "resistor and capacitor to stand for it")
    capacitance = standin.imag / (2 * math.pi * FREQ)
    mode = "low" if gain_lo else "high"
    switch = f".include {INCLUDE}/gain_lo.inc\n\n" if gain_lo else ""
    table = "gain_lo" if gain_lo else "gain"
    return f"""Akiden model fit, gain stage alone at 2.44 GHz, {mode} gain
{kit(header, netlist)}.include {CELL_LIBRARY}
.include {ROOT}/spice/akiden_inductors.spice
.include {INCLUDE}/sources.inc

{GAIN_BLOCK}
Xdut vdd 0 rf_in gout iref gain_lo model_gain_block

* the output stage's input at small signal
Cblock gout standin {DC_BLOCK_F:g}
Rstandin standin 0 {1 / standin.real:.6g}
Cstandin standin 0 {capacitance:.6g}

* 50 ohm source, and a test current into gout
Vamp amp 0 {stepped_pwl([emf_of_dbm(level) for level in levels_dbm])}
Bemf e1 0 V = v(amp)*sin(6.283185307*{FREQ:g}*time)
Rs e1 rf_in 50
Itest 0 gout dc 0 ac 1

.save v(e1) v(gout) {M3_CURRENT}

.control
set num_threads=1

{switch}* M3's drain current and gout at the operating point
op
let current = {M3_CURRENT}
let level = v(gout)
echo "gain_operating_point $&current $&level"
destroy all

* admittance at gout with the stand-in in place and lifted
{admittance_probe("total_admittance")}alter rstandin = 1e12
alter cstandin = 1e-21
{admittance_probe("own_admittance")}alter rstandin = {1 / standin.real:.6g}
alter cstandin = {capacitance:.6g}

{transient(len(levels_dbm))}let emf = v(e1)
let gout = v(gout)
let current = {M3_CURRENT}
{WRITE}wrdata {table}.txt emf gout current
.endc
.end
"""


def model_deck(osdi, card, vdd, levels_v, code, half=1, gain_lo=0):
    """The model between a 50 ohm source and load, driven by the p1db bench's steps.

    The steps go to model_p1db.txt in high gain and model_p1db_lo.txt in low gain.
    """
    table = "model_p1db_lo" if gain_lo else "model_p1db"
    return f"""Akiden model P1dB at 2.44 GHz, {"low" if gain_lo else "high"} gain
Vdd vdd 0 {vdd:g}

* 50 ohm source and load
Vamp amp 0 {stepped_pwl(levels_v)}
Bemf e1 0 V = v(amp)*sin(6.283185307*{FREQ:g}*time)
Rs e1 rf_in 50
Rl rf_out 0 50

Ndut rf_in rf_out mid vdd 0 akiden_fit code={code} half={half} gain_lo={int(gain_lo)}
{card}
.control
pre_osdi {osdi}
set num_threads=1
{transient(len(levels_v))}let emf = v(e1)
let out = v(rf_out)
{WRITE}wrdata {table}.txt emf out
.endc
.end
"""


def p1db_levels(extra=0, drive=1.0):
    """Peak emf of each step of benches/include/p1db_stimulus.inc, and extra steps beyond.

    drive is the bench's factor on the include's emf. The extra steps go on at the
    include's own ratio, for a model that compresses later than the transistors.
    """
    text = (INCLUDE / "p1db_stimulus.inc").read_text()
    found = re.search(r"^Vamp\s+amp\s+0\s+pwl\((.*?)\)", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise MeasureError("no Vamp pwl in p1db_stimulus.inc")
    numbers = found.group(1).replace("\n+", " ").split()
    values = [float(word) for word in numbers[1::2]]
    levels = [values[0]]
    for value in values[1:]:
        if value != levels[-1]:
            levels.append(value)
    if len(levels) < 3 or len(values) != 2 * len(levels):
        raise MeasureError("p1db_stimulus.inc does not hold two points a step")
    ratio = (levels[-1] / levels[0]) ** (1 / (len(levels) - 1))
    for _ in range(extra):
        levels.append(levels[-1] * ratio)
    return [drive * level for level in levels]


def subcircuits(text):
    """Each subcircuit's name and body in a netlist, the body as lower-case words a line."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends\b", text,
                             re.MULTILINE | re.DOTALL | re.IGNORECASE):
        lines = [" ".join(line.lower().split()) for line in match.group(2).splitlines()]
        found[match.group(1).lower()] = [line for line in lines
                                         if line and not line.startswith("*")]
    return found


def kit_copies(netlist):
    """The kit's standard cells that netlist carries, each checked against the kit's library.

    The signoff netlist brings its own copies of the cells that akiden_gain uses, and a deck
    that also includes the library makes ngspice warn of a redefinition and keep the first.
    That warning is harmless only where both copies are the same.
    """
    cells = subcircuits(Path(netlist).read_text(errors="replace"))
    copies = {name: body for name, body in cells.items() if name.startswith(KIT_CELL_PREFIX)}
    if not copies:
        return set()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's cell library cannot be found")
    library = Path(CELL_LIBRARY.replace("$PDK_ROOT", root))
    if not library.is_file():
        raise MeasureError(f"{library} does not exist")
    kit = subcircuits(library.read_text(errors="replace"))
    for name, body in copies.items():
        if kit.get(name) != body:
            raise MeasureError(f"{name} in {netlist} is not the kit library's own")
    return set(copies)


def run_ngspice(deck_text, name, folder, redefined=()):
    """Write and run one deck in folder. A non-zero exit, an error or a warning fails.

    redefined names the kit's cells that may be defined twice, once in the signoff netlist
    and once in the kit's library (kit_copies).
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    with open(log, "w") as stdout, open(errors, "w") as stderr:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stdout,
                                stderr=stderr, text=True)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {deck} (see {errors})")
    for line in (text + errors.read_text(errors="replace")).splitlines():
        twice = re.fullmatch(r"\s*warning: redefinition of \.subckt (\S+), ignored\s*", line,
                             re.IGNORECASE)
        if twice and twice.group(1).lower() in redefined:
            continue
        if (re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                or re.search(r"no such vector|not available|could not find|unknown|singular"
                             r"|aborted|timestep too small|warning", line, re.IGNORECASE)):
            raise MeasureError(f"{deck}: {line.strip()} (see {log} and {errors})")
    return text
