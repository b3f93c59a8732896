"""Output 1 dB compression and device stress from the stepped-amplitude transient."""

import argparse
import math
import re

import numpy as np

from measure.wave import (MeasureError, available_power, average, clip, data_path, dbm,
                          figure, load_power, read_table, run, source_tone, step_count,
                          step_peaks, supply, tone, whole_periods_start)

MIN_RISE_DB = 0.01

# The kit's 1.8 V models hold up to 1.95 V between any two terminals (SkyWater PDK
# documentation, Device details, 1.8V NMOS FET).
DEVICE_LIMIT_V = 1.95
# M4 is M4a, the half that always feeds gout; M4b and M4c are the gain step's steered half
DEVICES = ("m1", "m2", "m3", "m4", "m4b", "m4c")
VOLTAGES = ("vds", "vgd")
STRESS_COLUMNS = [f"{voltage}{device[1:]}" for device in DEVICES for voltage in VOLTAGES]


def rms(t, values, start, stop):
    window, part = clip(t, values, start, stop)
    return math.sqrt(np.trapezoid(part ** 2, window) / (window[-1] - window[0]))


def load_width(netlist):
    """Width in um of the gain stage's load resistor XRl, from the simulated cells."""
    if not netlist.exists():
        raise MeasureError(f"{netlist} does not exist")
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "akiden_gain"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words[:1] == ["xrl"]:
            found = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", line)
            if found:
                return float(found.group(1))
    raise MeasureError(f"no width for XRl of akiden_gain in {netlist}")


def read_supply(path):
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    text = path.read_text().strip()
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{path} holds {text!r}, not a supply voltage")


def steps(table, step, freq, window, load_width_um):
    t = table.x
    count = step_count(table, step)
    if window > step:
        raise MeasureError("the analysis window is longer than a step")

    emf, out, i_stack = table.real("emf"), table.real("out"), table.real("i_stack")
    j_load = table.real("i_load") / load_width_um
    rows = []
    for index in range(count):
        stop = min((index + 1) * step, t[-1])
        start = whole_periods_start(stop, window, freq)
        drive = source_tone(t, emf, freq, start, stop, f"emf in step {index}")
        available = available_power(drive)
        output = load_power(tone(t, out, freq, start, stop))
        rows.append((start, stop, available, output, average(t, i_stack, start, stop),
                     rms(t, j_load, start, stop)))
    return rows


def between(values, lower, fraction):
    return values[lower] + fraction * (values[lower + 1] - values[lower])


def crossing_dbm(levels_dbm, worst, limit=DEVICE_LIMIT_V):
    """Available power at which worst first reaches limit, or None if no step reaches it."""
    over = np.nonzero(worst >= limit)[0]
    if len(over) == 0:
        return None
    upper = int(over[0])
    if upper == 0:
        raise MeasureError(f"a device already reaches {worst[0]:.3f} V in the first step, "
                           f"past {limit} V")
    lower = upper - 1
    return between(levels_dbm, lower, (limit - worst[lower]) / (worst[upper] - worst[lower]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.p1db")
    parser.add_argument("path", nargs="?")
    parser.add_argument("--step-ns", type=float, default=5.0)
    parser.add_argument("--freq", type=float, default=2.44e9)
    parser.add_argument("--window-ns", type=float, default=3.0)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vdd-file", help="a file beside the data that holds the supply")
    parser.add_argument("--load-width-um", type=float)
    args = parser.parse_args(argv)
    data = data_path(args.path, "p1db.txt")
    vdd = args.vdd
    if args.vdd_file:
        vdd = read_supply(data.parent / args.vdd_file)
    vdd = supply(vdd)
    table = read_table(data, "time")
    for name in ("v_co1", "v_co2", "id_gain"):
        table.real(name)
    missing = [name for name in STRESS_COLUMNS if name not in table.columns]
    if missing:
        raise MeasureError(f"{data} lacks the device stress columns {', '.join(missing)} "
                           "(benches/include/p1db_run.inc writes vds1 to vgd4c)")

    width = args.load_width_um
    if width is None:
        width = load_width(data.parent / "cells.spice")
    rows = steps(table, args.step_ns * 1e-9, args.freq, args.window_ns * 1e-9, width)
    available = np.array([row[2] for row in rows])
    flat = np.diff(10 * np.log10(available)) < MIN_RISE_DB
    if np.any(flat):
        raise MeasureError(f"the input power does not rise at step {int(np.argmax(flat)) + 1}")
    output = np.array([row[3] for row in rows])
    current = np.array([row[4] for row in rows])
    gain_db = 10 * np.log10(output / available)
    output_dbm = np.array([dbm(power) for power in output])
    compression = gain_db[0] - gain_db

    over = np.nonzero(compression >= 1)[0]
    if len(over) == 0:
        raise MeasureError(f"no step compresses by 1 dB (the most is {np.max(compression):.3f} dB "
                           f"at {output_dbm[np.argmax(compression)]:.2f} dBm)")
    upper = int(over[0])
    lower = upper - 1
    fraction = (1 - compression[lower]) / (compression[upper] - compression[lower])
    op1db_dbm = output_dbm[lower] + fraction * (output_dbm[upper] - output_dbm[lower])

    if np.any(current[[lower, upper]] <= 0):
        raise MeasureError("the output stack draws no current at P1dB (check the sign of i_stack)")
    efficiency = 100 * output / (vdd * current)
    drain_eff_pct = efficiency[lower] + fraction * (efficiency[upper] - efficiency[lower])

    nearest = lower if fraction < 0.5 else upper
    start, stop = rows[nearest][:2]
    gain_id_min_ma = np.min(clip(table.x, table["id_gain"], start, stop)[1]) * 1e3

    start, stop = rows[0][:2]
    # Co1 and Co2 are equal, so the tones across them compare the two devices' RF currents
    m1 = abs(tone(table.x, table["v_co1"], args.freq, start, stop))
    m2 = abs(tone(table.x, table["v_co2"], args.freq, start, stop))
    if not m1 > 0:
        raise MeasureError("v_co1 carries no tone in the first step")

    density = np.array([row[5] for row in rows]) * 1e3
    density_p1db = density[lower] + fraction * (density[upper] - density[lower])

    # device stress
    available_dbm = np.array([dbm(power) for power in available])
    ip1db_dbm = between(available_dbm, lower, fraction)
    peaks = step_peaks(table, STRESS_COLUMNS, args.step_ns * 1e-9)
    stress = {f"{device}_{voltage}": peaks[f"{voltage}{device[1:]}"]
              for device in DEVICES for voltage in VOLTAGES}
    worst = np.max(np.vstack(list(stress.values())), axis=0)
    overdrive_dbm = crossing_dbm(available_dbm, worst)

    figure("op1db_dbm", op1db_dbm)
    figure("gain_ss_db", gain_db[0])
    figure("drain_eff_pct", drain_eff_pct)
    figure("gain_id_min_ma", gain_id_min_ma)
    figure("m2_m1_ratio", m2 / m1)
    figure("load_rms_ma_um", density_p1db)
    figure("load_rms_last_ma_um", density[-1])
    figure("last_compression_db", compression[-1])
    figure("ip1db_dbm", ip1db_dbm)
    for name, values in stress.items():
        figure(f"{name}_p1db_v", between(values, lower, fraction))
    for name, values in stress.items():
        figure(f"{name}_last_v", values[-1])
    figure("stress_p1db_v", max(between(values, lower, fraction) for values in stress.values()))
    if overdrive_dbm is None:
        figure("overdrive_above_dbm", available_dbm[-1])
    else:
        figure("overdrive_in_dbm", overdrive_dbm)
        figure("overdrive_past_p1db_db", overdrive_dbm - ip1db_dbm)


if __name__ == "__main__":
    raise SystemExit(run(main))
