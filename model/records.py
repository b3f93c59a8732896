"""Long records from the model with the terms fitted at each corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure.wave import MeasureError, dbm, load_power, read_table, run, tone
from model import decks, fit
from model.bench import mid_sweep
from model.steps import FREQ, compression, emf_of_dbm, p1db_point, step_tones, stepped_pwl

TONES = (2.42e9, 2.46e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
TWO_TONE_DBM = np.arange(-40, -9, 2.0)
ROW_DBM = -30
SETTLE = 5e-9
WINDOW = 50e-9
PAST_P1DB_DB = 5


def read_terms(path):
    if not path.is_file():
        raise MeasureError(f"{path} does not exist (run the model bench at that corner first)")
    terms = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not found:
            raise MeasureError(f"{path} line {number} is not 'name = value'")
        try:
            terms[found.group(1)] = float(found.group(2))
        except ValueError:
            raise MeasureError(f"{path} line {number}: {found.group(2)} is not a number")
    return terms


def run_folder(base, corner):
    folder = base / corner / "spec" / "model" / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder} does not exist (make model-fits)")
    return folder


def deck_head(title, terms, vdd):
    return f"""{title}
Vdd vdd 0 {vdd:g}
{fit.model_card(terms)}"""


def control(osdi, body):
    return f""".control
pre_osdi {osdi}
set num_threads=1
{body}.endc
.end
"""


def amam(folder, osdi, terms, code):
    """Stepped drive from -35 dBm, 1 dB a step, to 5 dB past the model's input P1dB."""
    vdd = terms["vdd_v"]
    offset = fit.midpoint(terms, code, 1) - vdd / 2
    drive = np.arange(-35.0, 16.0)
    amplitude = np.array([emf_of_dbm(level) for level in drive]) / 2
    gain = fit.chain_amplitude(amplitude, terms, offset) / amplitude
    over = np.nonzero(20 * np.log10(gain[0] / gain) >= 1)[0]
    if len(over) == 0:
        raise MeasureError(f"the model does not compress by 1 dB up to {drive[-1]:g} dBm")
    levels = list(drive[:over[0] + PAST_P1DB_DB + 1])
    text = deck_head("Akiden model AM-AM and AM-PM at 2.44 GHz", terms, vdd) + f"""
Vamp amp 0 {stepped_pwl([emf_of_dbm(level) for level in levels])}
Bemf e1 0 V = v(amp)*sin(6.283185307*{FREQ:g}*time)
Rs e1 rf_in 50
Rl rf_out 0 50
Ndut rf_in rf_out mid vdd 0 akiden_fit code={code} half=1
""" + control(osdi, f"""{decks.transient(len(levels))}let emf = v(e1)
let out = v(rf_out)
{decks.WRITE}wrdata amam.txt emf out
""")
    decks.run_ngspice(text, "amam", folder)
    tones = step_tones(read_table(folder / "amam.txt", "time"), ["out"])
    available, output, drop = compression(tones["emf"], tones["out"])
    phase = np.degrees(np.angle(tones["out"] / tones["emf"]))
    phase = (phase - phase[0] + 180) % 360 - 180
    _, _, input_1db, output_1db = p1db_point(tones["emf"], tones["out"])
    rows = np.column_stack((available, output, output - available, drop, phase))
    np.savetxt(folder / "amam.csv", rows, fmt="%.5f", delimiter=",",
               header="available_dbm,output_dbm,gain_db,compression_db,phase_deg", comments="")
    at_p1db = float(np.interp(input_1db, available, phase))
    return {"op1db_dbm": output_1db, "ip1db_dbm": input_1db, "gain_db": output[0] - available[0],
            "phase_at_p1db_deg": at_p1db, "last_dbm": available[-1],
            "last_compression_db": drop[-1]}


def two_tone(folder, osdi, terms, code):
    """Two equal tones at each drive, IM3 from one 50 ns window after 5 ns of settling."""
    vdd = terms["vdd_v"]
    runs = []
    for index, level in enumerate(TWO_TONE_DBM):
        runs.append(f"""alter vamp dc = {emf_of_dbm(level):.6g}
tran 2p {(SETTLE + WINDOW) * 1e9:g}n 0 2p
let emf = v(e1)
let out = v(rf_out)
wrdata two_tone_{index}.txt emf out
destroy all
""")
    text = deck_head("Akiden model two tones at 2.42 and 2.46 GHz", terms, vdd) + f"""
Vamp amp 0 0
Bemf e1 0 V = v(amp)*(sin(6.283185307*{TONES[0]:g}*time) + sin(6.283185307*{TONES[1]:g}*time))
Rs e1 rf_in 50
Rl rf_out 0 50
Ndut rf_in rf_out mid vdd 0 akiden_fit code={code} half=1
""" + control(osdi, decks.WRITE + "".join(runs))
    decks.run_ngspice(text, "two_tone", folder)

    rows = []
    for index, level in enumerate(TWO_TONE_DBM):
        table = read_table(folder / f"two_tone_{index}.txt", "time")
        start, stop = SETTLE, SETTLE + WINDOW
        main = [dbm(load_power(tone(table.x, table.real("out"), freq, start, stop)))
                for freq in TONES]
        products = [dbm(load_power(tone(table.x, table.real("out"), freq, start, stop)))
                    for freq in PRODUCTS]
        tone_dbm, im3_dbm = min(main), max(products)
        rows.append((level, tone_dbm, im3_dbm, tone_dbm + (tone_dbm - im3_dbm) / 2))
    rows = np.array(rows)
    np.savetxt(folder / "two_tone.csv", rows, fmt="%.5f", delimiter=",",
               header="tone_available_dbm,tone_out_dbm,im3_out_dbm,oip3_dbm", comments="")
    at_row = rows[np.argmin(np.abs(rows[:, 0] - ROW_DBM))]
    if abs(at_row[0] - ROW_DBM) > 1e-6:
        raise MeasureError(f"the two-tone sweep has no step at {ROW_DBM} dBm")
    low = rows[rows[:, 0] <= ROW_DBM]
    slope = np.polyfit(low[:, 0], low[:, 2], 1)[0]
    return {"oip3_dbm": at_row[3], "im3_slope": slope}


def midpoint(folder, osdi, terms):
    """Model's mid at every code with the half-unit off and on, one op with 64 instances."""
    vdd = terms["vdd_v"]
    instances = "".join(
        f"Ndut_{code}_{half} in_{code}_{half} out_{code}_{half} mid_{code}_{half} vdd 0 "
        f"akiden_fit code={code} half={half}\n"
        for code in range(fit.CODES) for half in (0, 1))
    prints = "".join(f'echo "model_mid {code} {half} $&v(mid_{code}_{half})"\n'
                     for code in range(fit.CODES) for half in (0, 1))
    text = (deck_head("Akiden model midpoint against code", terms, vdd) + instances
            + control(osdi, "op\n" + prints))
    log = decks.run_ngspice(text, "mid", folder)
    found = re.findall(r"^model_mid (\d+) ([01]) (\S+)$", log, re.MULTILINE)
    if len(found) != 2 * fit.CODES:
        raise MeasureError(f"the model's midpoint run printed {len(found)} of "
                           f"{2 * fit.CODES} values")
    model = {(int(code), int(half)): float(value) for code, half, value in found}

    codes, halves, mids = mid_sweep((folder / "sweep.log").read_text())
    rows = [(int(code), int(half), mid, model[(int(code), int(half))])
            for code, half, mid in zip(codes, halves, mids)]
    rows.sort()
    np.savetxt(folder / "mid.csv", np.array(rows), fmt=["%d", "%d", "%.6f", "%.6f"],
               delimiter=",", header="code,half,transistors_v,model_v", comments="")
    error = max(abs(row[3] - row[2]) for row in rows)
    return {"mid_code0_v": model[(0, 0)], "mid_code31_v": model[(31, 1)],
            "mid_error_mv": 1e3 * error}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("base", help="folder of the model bench's runs, one a corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--osdi", default="build/model/akiden.osdi")
    args = parser.parse_args(argv)
    base, osdi = Path(args.base), Path(args.osdi).resolve()
    if not osdi.is_file():
        raise MeasureError(f"{osdi} does not exist (make model)")

    lines = ["Model records (python3 -m model.records), with the terms that the model bench "
             f"fitted in {base}/CORNER", "",
             "| Corner | Chain code | OP1dB model (dBm) | OP1dB transistors (dBm) "
             "| Gain (dB) | AM-PM at P1dB (deg) | Input P1dB (dBm) | Last drive (dBm, compression) "
             "| OIP3 at -30 dBm (dBm) | IM3 slope | Mid, code 0 to 31 (V) "
             "| Mid against transistors (mV) |",
             "|" + "---|" * 12]
    for corner in args.corners:
        folder = run_folder(base, corner).resolve()
        terms = read_terms(folder / "terms.txt")
        # the transistors' chain trimmed itself to this code, and its OP1dB is beside the model's
        if "chain_code" not in terms:
            raise MeasureError(f"{folder / 'terms.txt'} holds no chain_code (rerun the model "
                               "bench)")
        code = int(terms["chain_code"])
        curve = amam(folder, osdi, terms, code)
        tones = two_tone(folder, osdi, terms, code)
        mid = midpoint(folder, osdi, terms)
        lines.append(
            f"| {corner} | {code} | {curve['op1db_dbm']:.2f} | "
            f"{terms['op1db_transistor_dbm']:.2f} | {curve['gain_db']:.2f} | "
            f"{curve['phase_at_p1db_deg']:.1f} | {curve['ip1db_dbm']:.1f} | "
            f"{curve['last_dbm']:.0f} ({curve['last_compression_db']:.1f} dB) | "
            f"{tones['oip3_dbm']:.1f} | {tones['im3_slope']:.2f} | "
            f"{mid['mid_code0_v']:.3f} to {mid['mid_code31_v']:.3f} | "
            f"{mid['mid_error_mv']:.1f} |")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(run(main))
