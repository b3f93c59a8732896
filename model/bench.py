"""Model bench: block runs at one corner, the fitted terms, and P1dB of model and transistors."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.wave import MeasureError, figure, read_table, run, supply
from model import decks, fit
from model.steps import p1db, p1db_point, step_tones

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "akiden.va"

# drive of the block runs, in dB from the transistors' 1 dB point
GAIN_STEPS_DB = np.arange(-18, 13, 3)
OUTPUT_STEPS_DB = np.arange(-14, 8, 3)
END_CODES = (1, 31)
EXTRA_MODEL_STEPS = 10

# fitted terms, printed in this order; gain_smooth is held, not fitted
PRINTED = ["gain_db", "gain_lift", "gain_sat_v", "gain_pm_deg", "out_gain_db",
           "out_gain_db_per_v", "out_sat_v", "out_sat_per_v", "out_smooth", "out_slope",
           "out_pm_deg", "mid0_v", "step_mv"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the model bench runs under signoff")
    return value


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    return path.resolve()


def compile_model(folder):
    """OpenVAF's .osdi of the model, built into the run folder."""
    if shutil.which("openvaf") is None:
        raise MeasureError("openvaf is not on the PATH")
    osdi = folder / "akiden.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True,
                            text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed on {SOURCE} (see {folder / 'openvaf.log'})")
    return osdi


def trimmed_code(log, deck):
    codes = re.findall(r"^code = (\d+)\s*$", log, re.MULTILINE)
    if len(codes) != 1:
        raise MeasureError(f"{deck} printed {len(codes)} trimmed codes, one was expected")
    return int(codes[0])


def transistor_p1db(folder):
    """measure.p1db on the table that benches/p1db.sp's run include wrote."""
    result = subprocess.run([sys.executable, "-m", "measure.p1db", str(folder / "p1db.txt")],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (folder / "p1db_measure.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"measure.p1db failed: {result.stderr.strip()}")
    found = re.findall(r"^op1db_dbm = (\S+)$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError("measure.p1db printed no single op1db_dbm")
    return float(found[0])


def mid_sweep(log):
    rows = [(int(code), int(half), float(value)) for code, half, value in
            re.findall(r"^mid_sweep\s+(\d+)\s+([01])\s+(\S+)\s*$", log, re.MULTILINE)]
    if len(rows) != 2 * fit.CODES or len({row[:2] for row in rows}) != 2 * fit.CODES:
        raise MeasureError(f"the midpoint sweep gave {len(rows)} points, "
                           f"{2 * fit.CODES} were expected")
    return np.array(rows).T


def output_codes(trim):
    codes = {trim, *END_CODES}
    if min(abs(trim - end) for end in END_CODES) < 6:
        codes.add(fit.CODES // 2)
    return sorted(codes)


def main(argv=None):
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = existing(environment("SIGNOFF_HEADER"))
    netlist = existing(environment("SIGNOFF_NETLIST"))
    vdd = supply(None)
    osdi = compile_model(folder)

    # transistors' P1dB, as the p1db bench runs it
    decks.run_ngspice(decks.p1db_deck(header, netlist), "p1db", folder)
    op1db_transistor = transistor_p1db(folder)
    reference = step_tones(read_table(folder / "gout.txt", "time"), ["gout", "out"])
    lower, fraction, input_1db, _ = p1db_point(reference["emf"], reference["out"])
    gout_db = 20 * np.log10(np.abs(reference["gout"][lower:lower + 2]))
    gout_1db = 10 ** ((gout_db[0] + fraction * (gout_db[1] - gout_db[0])) / 20)

    # gain stage into the trimmed output stage
    log = decks.run_ngspice(decks.gain_deck(header, netlist, input_1db + GAIN_STEPS_DB),
                            "gain", folder)
    code = trimmed_code(log, "gain deck")
    gain_run = step_tones(read_table(folder / "gain.txt", "time"), ["gout"])

    # output stage alone: midpoint at every code, drive at a few
    codes = output_codes(code)
    levels = gout_1db * 10 ** (OUTPUT_STEPS_DB / 20)
    log = decks.run_ngspice(decks.output_deck(header, netlist, levels, codes), "output", folder)
    sweep_codes, sweep_halves, sweep_mids = mid_sweep(log)

    # midpoint line
    mid0, step, mid_error = fit.mid_line(sweep_codes, sweep_halves, sweep_mids)
    terms = {"mid0_v": mid0, "step_mv": 1e3 * step}
    model_code = fit.trim_code(lambda trial: fit.midpoint(terms, trial, 0), vdd)

    # output stage
    runs, phase_run = [], None
    for each in codes:
        tones = step_tones(read_table(folder / f"output_{each}.txt", "time"), ["vin", "out"])
        runs.append((fit.midpoint(terms, each, 1), np.abs(tones["vin"]), np.abs(tones["out"])))
        if each == code:
            phase_run = tones
    output_terms, output_error = fit.fit_output(runs, vdd)
    terms.update(output_terms)
    offset = fit.midpoint(terms, code, 1) - vdd / 2
    _, saturation = fit.output_terms_at(terms, offset)
    shape = fit.saturation_shape(np.abs(phase_run["out"]), saturation)
    angles = np.degrees(np.angle(phase_run["out"] / phase_run["vin"]))
    terms["out_pm_deg"], _ = fit.fit_phase(shape, angles)

    # gain stage
    inputs = np.abs(gain_run["emf"]) / 2
    gain_terms, gain_error = fit.fit_gain(inputs, np.abs(gain_run["gout"]), terms, offset)
    terms.update(gain_terms)
    angles = np.degrees(np.angle(gain_run["gout"] / gain_run["emf"]))
    terms["gain_pm_deg"], _ = fit.fit_phase(fit.lift_shape(inputs, terms, offset), angles)

    card = fit.model_card(terms)
    (folder / "akiden_terms.sp").write_text(
        f"* model terms fitted by the model bench at {environment('SIGNOFF_CORNER')}, "
        f"vdd {vdd:g} V, model code {model_code}\n" + card)

    # model's P1dB at its own trimmed code
    levels = decks.p1db_levels(extra=EXTRA_MODEL_STEPS)
    decks.run_ngspice(decks.model_deck(osdi, card, vdd, levels, model_code), "model", folder)
    model_run = step_tones(read_table(folder / "model_p1db.txt", "time"), ["out"])
    op1db_model = p1db(model_run["emf"], model_run["out"])

    results = {name: terms[name] for name in PRINTED}
    results.update({
        "half_step_mv": 1e3 * fit.half_step(sweep_codes, sweep_halves, sweep_mids),
        "mid_fit_error_mv": 1e3 * mid_error,
        "gain_fit_error_db": gain_error,
        "out_fit_error_db": output_error,
        "trim_code": code,
        "model_code": model_code,
        "op1db_transistor_dbm": op1db_transistor,
        "op1db_model_dbm": op1db_model,
        "p1db_error_db": abs(op1db_model - op1db_transistor),
    })
    for name, value in results.items():
        figure(name, value)
    kept = dict(results, gain_smooth=terms["gain_smooth"], vdd_v=vdd)
    (folder / "terms.txt").write_text("".join(
        f"{name} = {value}\n" if isinstance(value, int) else f"{name} = {float(value)!r}\n"
        for name, value in kept.items()))


if __name__ == "__main__":
    raise SystemExit(run(main))
