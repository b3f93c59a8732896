"""Model bench: block runs at one corner, the fitted terms, and P1dB of model and transistors."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.wave import MeasureError, figure, read_table, run, step_peaks, supply
from model import decks, fit
from model.steps import STEP, compression, emf_of_dbm, p1db_point, step_means, step_tones

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "akiden.va"

# drive of the block runs: available power at the gain stage's input, and small-signal
# amplitude at gin for the output stage
GAIN_STEPS_DBM = np.arange(-30, 5, 3)
GAIN_LO_STEPS_DBM = np.arange(-30, 16.5, 1.5)
OUTPUT_STEPS_V = 0.045 * 1.25 ** np.arange(14)
END_CODES = (1, 31)

# The kit's 1.8 V models hold up to 1.95 V between any two terminals (SkyWater PDK
# documentation, Device details, 1.8V NMOS FET). Past that the output stage's run is no
# longer a model of the devices, so its terms are fitted below it.
DEVICE_LIMIT_V = 1.95
DEVICE_VOLTAGES = {"vds1": "M1 Vds", "vgd1": "M1 Vgd", "vds2": "M2 Vds", "vgd2": "M2 Vgd"}
MIN_OUTPUT_STEPS = 5
PAST_P1DB_DB = 3

# fitted terms, printed in this order; gain_smooth is held at 2, gain_lo_smooth is fitted
PRINTED = ["gain_gm_ms", "gain_expand_per_v2", "gain_sat_ma", "gain_pm_deg", "gain_g_ms",
           "gain_b_ms", "gain_lo_gm_ms", "gain_lo_expand_per_v2", "gain_lo_sat_ma",
           "gain_lo_smooth", "gain_lo_pm_deg", "gain_lo_g_ms", "gain_lo_b_ms", "in_g_ms",
           "in_b_ms", "in_dg_ms", "in_db_ms", "out_gain_db", "out_gain_db_per_v", "out_sat_v",
           "out_sat_per_v", "out_smooth", "out_slope", "out_pm_deg", "mid0_v", "step_mv"]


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


def echoed_pair(log, label):
    """The two numbers of the one line 'label first second' that a deck echoed."""
    found = re.findall(rf"^{label}\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the deck printed {len(found)} lines of {label}, one was expected")
    try:
        return float(found[0][0]), float(found[0][1])
    except ValueError:
        raise MeasureError(f"{label} is not a pair of numbers: {' '.join(found[0])}")


def admittance(log, label):
    return complex(*echoed_pair(log, label))


def transistor_p1db(table):
    """measure.p1db on a table that benches/include/p1db_run.inc wrote, beside cells.spice."""
    folder = table.parent
    result = subprocess.run([sys.executable, "-m", "measure.p1db", str(table)],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (folder / f"{table.stem}_measure.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"measure.p1db failed on {table.name}: {result.stderr.strip()}")
    found = re.findall(r"^op1db_dbm = (\S+)$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"measure.p1db printed no single op1db_dbm for {table.name}")
    return float(found[0])


def chain_p1db(folder, header, netlist, gain_lo, redefined):
    """Trimmed code and OP1dB of the transistors' chain, from benches/p1db.sp or p1db_lo.sp.

    Both decks write p1db.txt, so each table is renamed after its mode before the next runs.
    """
    name = "p1db_lo" if gain_lo else "p1db"
    written = folder / "p1db.txt"
    written.unlink(missing_ok=True)
    text = decks.run_ngspice(decks.p1db_deck(header, netlist, gain_lo), name, folder, redefined)
    if not written.is_file():
        raise MeasureError(f"{name}.sp wrote no p1db.txt")
    table = written.rename(folder / f"p1db_{'lo' if gain_lo else 'hi'}.txt")
    return echoed_code(text), transistor_p1db(table)


def echoed_code(log):
    """The code that a deck's trim.inc echoed, as 'code = N'."""
    found = re.findall(r"^code\s*=\s*(.*?)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the deck echoed {len(found)} trimmed codes, one was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"the trimmed code is not a number: {found[0]}")
    if value != round(value) or not 0 <= value < fit.CODES:
        raise MeasureError(f"the trimmed code {found[0]} is not one of 0 to {fit.CODES - 1}")
    return int(value)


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


def steps_within(peaks, limit=DEVICE_LIMIT_V):
    """Number of steps, from the first, at which every device voltage stays within limit."""
    worst = np.max(np.vstack(list(peaks.values())), axis=0)
    over = np.nonzero(worst > limit)[0]
    return int(over[0]) if len(over) else len(worst)


def worst_voltage(peaks, index):
    """Name and value of the largest device voltage at one step."""
    name = max(peaks, key=lambda each: peaks[each][index])
    return DEVICE_VOLTAGES[name], float(peaks[name][index])


def peak_lines(code, drive, peaks):
    for index, level in enumerate(drive):
        voltages = ", ".join(f"{DEVICE_VOLTAGES[name]} {values[index]:.3f}"
                             for name, values in peaks.items())
        yield (f"output code {code}, step {index + 1} of {len(drive)}: gin {level:.3f} V peak, "
               f"device peaks {voltages} V")


def kept_line(code, drive, peaks, kept):
    if kept == 0:
        name, value = worst_voltage(peaks, 0)
        return (f"output code {code}: no step within {DEVICE_LIMIT_V} V, the first reaches "
                f"{value:.3f} V on {name}")
    name, value = worst_voltage(peaks, kept - 1)
    line = (f"output code {code}: fitted over steps 1 to {kept} of {len(drive)}, gin up to "
            f"{drive[kept - 1]:.3f} V peak, device peak {value:.3f} V on {name}")
    if kept < len(drive):
        name, value = worst_voltage(peaks, kept)
        line += f"; step {kept + 1} reaches {value:.3f} V on {name}"
    return line


class FitLog:
    """Each deck that ran and the terms that it fed, on stdout and in fit_log.txt."""

    def __init__(self, folder):
        self.path = folder / "fit_log.txt"
        self.path.write_text("")
        print(f"decks and the terms they feed: {self.path}")

    def deck(self, name, what, fed):
        self.note(f"deck {name}.sp, {what}: {fed}")

    def note(self, line):
        with open(self.path, "a") as log:
            log.write(line + "\n")
        sys.stdout.write(line + "\n")
        sys.stdout.flush()


def past_own_p1db(emf, currents):
    """Number of steps, from the first, up to the first step at least 3 dB past the input
    P1dB of a block run's own current, with the run's available power and compression and
    that input P1dB."""
    available, _, drop = compression(emf, currents)
    if np.max(drop) < 1:
        raise MeasureError(f"the gain stage's low-gain block run compresses by "
                           f"{np.max(drop):.2f} dB at most, and must reach 1 dB and go "
                           f"{PAST_P1DB_DB} dB past it")
    _, _, input_1db, _ = p1db_point(emf, currents)
    past = np.nonzero(available >= input_1db + PAST_P1DB_DB)[0]
    if len(past) == 0:
        raise MeasureError(f"the gain stage's low-gain block run ends "
                           f"{available[-1] - input_1db:.2f} dB past its own input P1dB of "
                           f"{input_1db:.2f} dBm, and {PAST_P1DB_DB} dB are needed to fit its "
                           "saturation and smoothness")
    return int(past[0]) + 1, available, drop, input_1db


def gain_block(folder, header, netlist, standin, gain_lo, log, redefined):
    """Gain stage's terms in one mode from its block run, under the high-gain names.

    Driven hard, M3 goes class AB and its mean current rises well past its bias, so the bias
    does not bound the stage's saturation. gout cannot swing further below its DC level than
    that level, so the current into the admittance there saturates at that level times the
    admittance at most. In high gain the run ends short of the stage's knee and gain_smooth
    is held. In low gain the stage's knee sets the model's step, so the run goes on past
    it, the steps up to 3 dB past its own P1dB are fitted and the smoothness is fitted with
    the rest.
    """
    name = "gain_lo" if gain_lo else "gain"
    mode = "low" if gain_lo else "high"
    levels = GAIN_LO_STEPS_DBM if gain_lo else GAIN_STEPS_DBM
    text = decks.run_ngspice(decks.gain_deck(header, netlist, levels, standin, gain_lo=gain_lo),
                             name, folder, redefined)
    total = admittance(text, "total_admittance")
    own = admittance(text, "own_admittance")
    blocked = 1 / (1 / standin + 1 / (2j * np.pi * decks.FREQ * decks.DC_BLOCK_F))
    if abs(total - own - blocked) > 0.02 * abs(blocked):
        raise MeasureError(f"the {name} deck's admittance at gout moved by "
                           f"{1e3 * (total - own):.3f} mS with the stand-in, which is "
                           f"{1e3 * blocked:.3f} mS")
    bias, gout_level = echoed_pair(text, "gain_operating_point")
    if not (bias > 0 and gout_level > 0):
        raise MeasureError(f"the gain stage's operating point in {mode} gain gives M3 "
                           f"{1e3 * bias:.3f} mA and gout {gout_level:.3f} V")
    table = read_table(folder / f"{name}.txt", "time")
    run_tones = step_tones(table, ["gout"])
    mean_current = step_means(table, ["current"])["current"]
    inputs = np.abs(run_tones["emf"]) / 2
    currents = run_tones["gout"] * total
    ceiling = 1e3 * gout_level * abs(total)
    details = {}
    if gain_lo:
        kept, available, drop, input_1db = past_own_p1db(run_tones["emf"], currents)
        past = available[kept - 1] - input_1db
        details = {"ip1db_dbm": input_1db, "past_p1db_db": past}
        log.note(f"gain stage in low gain: own input P1dB {input_1db:.2f} dBm; fitted over steps "
                 f"1 to {kept} of {len(available)}, up to {available[kept - 1]:.1f} dBm, "
                 f"{past:.2f} dB past it and {drop[kept - 1]:.2f} dB compressed")
        run_tones = {column: values[:kept] for column, values in run_tones.items()}
        inputs, currents, mean_current = inputs[:kept], currents[:kept], mean_current[:kept]

    terms, error = fit.fit_gain(inputs, currents, smooth=None if gain_lo else 2.0,
                                ceiling_ma=ceiling)
    terms["gain_g_ms"], terms["gain_b_ms"] = 1e3 * own.real, 1e3 * own.imag
    angles = np.degrees(np.angle(currents / run_tones["emf"]))
    shape = fit.saturation_shape(np.abs(currents), 1e-3 * terms["gain_sat_ma"])
    terms["gain_pm_deg"], phase_error = fit.fit_phase(shape, angles)
    details.update(fit_error_db=error, pm_error_deg=phase_error,
                   top_dbm=levels[len(inputs) - 1])

    log.note(f"gain stage in {mode} gain: M3 at {1e3 * bias:.2f} mA and gout at "
             f"{gout_level:.3f} V on the operating point; at the top step M3's mean current is "
             f"{1e3 * mean_current[-1]:.2f} mA and the current into gout "
             f"{1e3 * np.max(np.abs(currents)):.2f} mA peak")
    note = (f"gain stage in {mode} gain: gain_sat_ma {terms['gain_sat_ma']:.2f} mA, bounded by "
            f"gout's DC level times the admittance there, {ceiling:.2f} mA")
    if "gain_sat_ma" in fit.at_bounds(terms, {"gain_sat_ma": (0.0, ceiling)}):
        if gain_lo:
            raise MeasureError(note + ", sits at that bound although the run goes past the "
                               "stage's P1dB")
        note += ("; the stage does not saturate within its run, so gain_sat_ma sits at that "
                 "bound and gain_pm_deg is the run's lag scaled to it")
    if gain_lo:
        note += f", gain_smooth {terms['gain_smooth']:.2f}"
        edges = fit.at_bounds(terms, {"gain_smooth": fit.GAIN_SMOOTH_BOUNDS})
        if edges:
            note += f" at its bound of {edges['gain_smooth']:g}"
    log.note(note)
    fed = ["gain_gm_ms", "gain_expand_per_v2", "gain_sat_ma", "gain_pm_deg", "gain_g_ms",
           "gain_b_ms"]
    if gain_lo:
        fed = [fit.low_gain_name(term) for term in fed + ["gain_smooth"]]
    log.deck(name, f"akiden_gain in {mode} gain with Lg from 50 ohm, its src bond wire, dump's "
             "own bond wire, L1, akiden_mirror's copy for its bias and the output stage's "
             "small-signal input as its load, operating point, AC and stepped from "
             f"{levels[0]:g} to {levels[-1]:g} dBm", ", ".join(fed))
    if gain_lo:
        terms = {fit.low_gain_name(term): value for term, value in terms.items()}
    return terms, details


def model_levels(terms, offset, top_emf, drive=1.0):
    """The p1db bench's steps at its drive, carried on at its own ratio until the last lies a
    step more than 3 dB past the model's input P1dB as the fitted terms give it."""
    for extra in range(40):
        levels = decks.p1db_levels(extra=extra, drive=drive)
        if levels[-1] > top_emf * (1 + 1e-6):
            break
        amplitude = np.array(levels) / 2
        gain = fit.chain_amplitude(amplitude, terms, offset) / amplitude
        over = np.nonzero(fit.db(gain[0] / gain) >= 1)[0]
        if len(over) and fit.db(levels[-1] / levels[over[0]]) >= PAST_P1DB_DB + 1:
            return levels
    raise MeasureError("the model does not reach 3 dB past its P1dB within the gain stage's "
                       "block run")


def model_p1db(folder, osdi, card, terms, vdd, code, gain_lo, reached, log):
    """The model's P1dB in one mode at a code, stepped 3 dB past it.

    reached holds the top of the gain stage's fitted steps in that mode (dBm) and the
    output stage's largest drive at gin in its block run (V), which the model's last step
    must not pass.
    """
    top_dbm, gout_reached = reached
    mode_terms = fit.in_mode(terms, gain_lo)
    offset = fit.midpoint(terms, code, 1) - vdd / 2
    levels = model_levels(mode_terms, offset, emf_of_dbm(top_dbm), decks.p1db_drive(gain_lo))
    reach = float(fit.gout_amplitude(levels[-1] / 2, mode_terms, offset))
    if reach > gout_reached:
        raise MeasureError(f"the model's last step drives gout to {reach:.3f} V, past the "
                           "output stage's block run")
    name = "model_lo" if gain_lo else "model"
    decks.run_ngspice(decks.model_deck(osdi, card, vdd, levels, code, gain_lo=int(gain_lo)),
                      name, folder)
    table = "model_p1db_lo.txt" if gain_lo else "model_p1db.txt"
    model_run = step_tones(read_table(folder / table, "time"), ["out"])
    _, _, input_1db, output_1db = p1db_point(model_run["emf"], model_run["out"])
    available, _, drop = compression(model_run["emf"], model_run["out"])
    past = available[-1] - input_1db
    if past < PAST_P1DB_DB:
        raise MeasureError(f"the model's last step lies {past:.2f} dB past its input P1dB "
                           f"in {'low' if gain_lo else 'high'} gain")
    figure_name = "op1db_lo_model_dbm" if gain_lo else "op1db_model_dbm"
    log.deck(name, f"the model in {'low' if gain_lo else 'high'} gain (gain_lo={int(gain_lo)}) "
             f"between 50 ohm source and load at the chain's code {code}, stepped to "
             f"{available[-1]:.1f} dBm", figure_name)
    gout = float(fit.gout_amplitude(emf_of_dbm(input_1db) / 2, mode_terms, offset))
    return {"ip1db_dbm": input_1db, "op1db_dbm": output_1db, "last_compression_db": drop[-1],
            "gout_at_p1db_v": gout}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--midpoint", action="store_true",
                        help="fit the midpoint line alone and print its step, quantisation and code")
    args = parser.parse_args(argv)
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = existing(environment("SIGNOFF_HEADER"))
    netlist = existing(environment("SIGNOFF_NETLIST"))
    vdd = supply(None)
    log = FitLog(folder)

    # Midpoint against code. With --midpoint the bench stops after this, so that the code rows
    # get their figure even where the trim runs out of range and the drive fits below cannot work.
    text = decks.run_ngspice(decks.sweep_deck(header, netlist), "sweep", folder)
    sweep_codes, sweep_halves, sweep_mids = mid_sweep(text)
    mid0, step, mid_error = fit.mid_line(sweep_codes, sweep_halves, sweep_mids)
    half_unit = fit.half_step(sweep_codes, sweep_halves, sweep_mids)
    terms = {"mid0_v": mid0, "step_mv": 1e3 * step}
    swept = {(int(each), int(half)): mid
             for each, half, mid in zip(sweep_codes, sweep_halves, sweep_mids)}
    code = fit.trim_code(lambda trial: swept[(trial, 0)], vdd)
    model_code = fit.trim_code(lambda trial: fit.midpoint(terms, trial, 0), vdd)
    figure("mid_step_mv", abs(1e3 * step))
    figure("quantisation_mv", 1e3 * fit.held_quantisation(step, half_unit))
    figure("model_code", model_code)
    sys.stdout.flush()
    log.deck("sweep", "akiden_output with akiden_mirror, akiden_dac, bond wires and tanks, "
             "operating point at every code with the half-unit off and on",
             "mid0_v, step_mv, half_step_mv, the trimmed code")
    if args.midpoint:
        figure("half_step_mv", 1e3 * half_unit)
        figure("mid_fit_error_mv", 1e3 * mid_error)
        figure("trim_code", code)
        return 0
    osdi = compile_model(folder)

    # Output stage alone, driven through the gain stage's load resistance. Its own terms come
    # only from the steps at which M1 and M2 stay within the range of the kit's models.
    codes = output_codes(code)
    gates = decks.gate_nets(netlist)
    text = decks.run_ngspice(
        decks.output_deck(header, netlist, OUTPUT_STEPS_V, codes, code, gates), "output", folder)
    standin = admittance(text, "input_admittance")
    runs, trimmed_run, trimmed_kept = [], None, 0
    for each in codes:
        table = read_table(folder / f"output_{each}.txt", "time")
        tones = step_tones(table, ["vin", "iin", "out"])
        peaks = step_peaks(table, list(DEVICE_VOLTAGES), STEP)
        for line in peak_lines(each, np.abs(tones["vin"]), peaks):
            log.note(line)
        kept = steps_within(peaks)
        log.note(kept_line(each, np.abs(tones["vin"]), peaks, kept))
        if kept < MIN_OUTPUT_STEPS:
            raise MeasureError(f"at code {each} only {kept} steps of the output stage's run keep "
                               f"M1 and M2 within {DEVICE_LIMIT_V} V, and its fit needs "
                               f"{MIN_OUTPUT_STEPS}")
        runs.append((fit.midpoint(terms, each, 1), np.abs(tones["vin"][:kept]),
                     np.abs(tones["out"][:kept])))
        if each == code:
            trimmed_run, trimmed_kept = tones, kept
    output_terms, output_error = fit.fit_output(runs, vdd)
    terms.update(output_terms)
    for name, edge in fit.at_bounds(output_terms, fit.OUTPUT_BOUNDS).items():
        log.note(f"output stage: {name} sits at its bound of {edge:g}")
    offset = fit.midpoint(terms, code, 1) - vdd / 2
    _, saturation = fit.output_terms_at(terms, offset)
    within = {name: values[:trimmed_kept] for name, values in trimmed_run.items()}
    shape = fit.saturation_shape(np.abs(within["out"]), saturation)
    angles = np.degrees(np.angle(within["out"] / within["vin"]))
    terms["out_pm_deg"], _ = fit.fit_phase(shape, angles)
    input_terms, input_error = fit.fit_input_admittance(
        np.abs(within["vin"]), within["iin"] / within["vin"], terms, offset)
    terms.update(input_terms)
    log.deck("output", "akiden_output with akiden_mirror, akiden_dac, bond wires and tanks, "
             f"driven through {decks.SOURCE_OHM} ohm and L1 in steps at codes "
             f"{', '.join(map(str, codes))}, each fitted only up to its last step within "
             f"{DEVICE_LIMIT_V} V", "out_gain_db, out_gain_db_per_v, out_sat_v, out_sat_per_v, "
             f"out_smooth, out_slope, out_pm_deg; at code {code}, in_g_ms, in_b_ms, in_dg_ms, "
             "in_db_ms, and at small signal the gain stage's stand-in load")

    # Gain stage alone, into the output stage's small-signal input, in each mode
    redefined = decks.kit_copies(netlist)
    gain_terms, gain_details = gain_block(folder, header, netlist, standin, False, log, redefined)
    terms.update(gain_terms)
    low_terms, low_details = gain_block(folder, header, netlist, standin, True, log, redefined)
    terms.update(low_terms)

    # Transistors' P1dB in each mode, the figures compared and no term. The chain trims itself
    # in the deck, and the model then runs at that same code, which can differ by one from the
    # model's own.
    chain_code, op1db_transistor = chain_p1db(folder, header, netlist, False, redefined)
    log.deck("p1db", "benches/p1db.sp on akiden_top", "no term, op1db_transistor_dbm and the "
             f"chain's trimmed code {chain_code} only")
    chain_code_lo, op1db_lo_transistor = chain_p1db(folder, header, netlist, True, redefined)
    log.deck("p1db_lo", "benches/p1db_lo.sp on akiden_top, low gain after the trim",
             "no term, op1db_lo_transistor_dbm and the chain's trimmed code "
             f"{chain_code_lo} only")

    card = fit.model_card(terms)
    (folder / "akiden_terms.sp").write_text(
        f"* model terms fitted by the model bench at {environment('SIGNOFF_CORNER')}, "
        f"vdd {vdd:g} V, model code {model_code}, chain code {chain_code} (high gain), "
        f"{chain_code_lo} (low gain)\n" + card)

    # model's P1dB in each mode at the chain's code
    gout_reached = np.max(np.abs(trimmed_run["vin"]))
    high = model_p1db(folder, osdi, card, terms, vdd, chain_code, False,
                      (gain_details["top_dbm"], gout_reached), log)
    low = model_p1db(folder, osdi, card, terms, vdd, chain_code_lo, True,
                     (low_details["top_dbm"], gout_reached), log)
    for mode, found in (("high", high), ("low", low)):
        log.note(f"model in {mode} gain: gout at {found['gout_at_p1db_v']:.3f} V peak at its "
                 f"input P1dB of {found['ip1db_dbm']:.2f} dBm, against "
                 f"{np.abs(within['vin'][-1]):.3f} V at the output stage's last step within "
                 f"{DEVICE_LIMIT_V} V (code {code})")

    results = {name: terms[name] for name in PRINTED}
    results.update({
        "half_step_mv": 1e3 * half_unit,
        "mid_fit_error_mv": 1e3 * mid_error,
        "out_fit_error_db": output_error,
        "input_fit_error_ms": input_error,
        "gain_fit_error_db": gain_details["fit_error_db"],
        "gain_lo_fit_error_db": low_details["fit_error_db"],
        "gain_lo_pm_error_deg": low_details["pm_error_deg"],
        "gain_lo_block_ip1db_dbm": low_details["ip1db_dbm"],
        "gain_lo_block_past_p1db_db": low_details["past_p1db_db"],
        "trim_code": code,
        "chain_code": chain_code,
        "chain_code_lo": chain_code_lo,
        "model_ip1db_dbm": high["ip1db_dbm"],
        "model_last_compression_db": high["last_compression_db"],
        "op1db_transistor_dbm": op1db_transistor,
        "op1db_model_dbm": high["op1db_dbm"],
        "p1db_error_db": abs(high["op1db_dbm"] - op1db_transistor),
        "model_ip1db_lo_dbm": low["ip1db_dbm"],
        "model_last_compression_lo_db": low["last_compression_db"],
        "op1db_lo_transistor_dbm": op1db_lo_transistor,
        "op1db_lo_model_dbm": low["op1db_dbm"],
        "p1db_lo_error_db": abs(low["op1db_dbm"] - op1db_lo_transistor),
    })
    for name, value in results.items():
        figure(name, value)
    saved = dict(results, model_code=model_code, gain_smooth=terms["gain_smooth"], vdd_v=vdd)
    (folder / "terms.txt").write_text("".join(
        f"{name} = {value}\n" if isinstance(value, int) else f"{name} = {float(value)!r}\n"
        for name, value in saved.items()))


if __name__ == "__main__":
    raise SystemExit(run(main))
