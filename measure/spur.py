"""Clock spurs beside the carrier at rf_out, after the calibration is done."""

import argparse
import math

import numpy as np

from measure.calib import Calibration, trimmed_before
from measure.wave import (MeasureError, available_power, data_path, dbm, figure, load_power,
                          read_table, run, source_tone, tone)

CLOCK_HZ = 10e6
MAX_STEP_S = 4e-12

# Offsets that are no product of the clock. Their level is the floor of the run itself.
FLOOR_OFFSETS_HZ = (2.5e6, 5e6, 7.5e6)


def whole_periods(length, freq, name):
    periods = length * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"a {length * 1e9:g} ns window holds {periods:.4f} periods of the "
                           f"{name}, not a whole number")


def largest_step(t, start, stop):
    inside = t[(t >= start) & (t <= stop)]
    if len(inside) < 2:
        raise MeasureError(f"no samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float(np.max(np.diff(inside)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spur")
    parser.add_argument("path", nargs="?")
    parser.add_argument("--rf-start-ns", type=float, required=True)
    parser.add_argument("--settle-ns", type=float, default=100.0)
    parser.add_argument("--window-ns", type=float, default=400.0)
    parser.add_argument("--freq", type=float, default=2.44e9)
    args = parser.parse_args(argv)
    table = read_table(data_path(args.path, "spur.txt"), "time")
    emf, out = table.real("emf"), table.real("out")
    result = Calibration(table)
    t = result.t

    # calibration done and held before the tone
    rf_start = trimmed_before(result, args.rf_start_ns, "tone")
    if not result.level("done", t[-1]):
        raise MeasureError("done has fallen by the end of the run")

    # window at the end of the run
    length = args.window_ns * 1e-9
    whole_periods(length, args.freq, "carrier")
    whole_periods(length, CLOCK_HZ, "clock")
    stop = t[-1]
    start = stop - length
    if start < rf_start + args.settle_ns * 1e-9:
        raise MeasureError(f"the window starts at {start * 1e9:.1f} ns, less than "
                           f"{args.settle_ns:g} ns after the tone")
    step = largest_step(t, start, stop)
    if step > MAX_STEP_S * 1.001:
        raise MeasureError(f"a time step of {step * 1e12:.2f} ps in the window, "
                           f"more than {MAX_STEP_S * 1e12:g} ps")

    # rectangular window: carrier and clock both complete whole periods in it
    carrier = abs(tone(t, out, args.freq, start, stop))
    if not carrier > 0:
        raise MeasureError("the load carries no tone in the window")

    def level_dbc(offset):
        amplitude = abs(tone(t, out, args.freq + offset, start, stop))
        if not amplitude > 0:
            raise MeasureError(f"the bin at {offset / 1e6:+g} MHz from the carrier is empty")
        return 20 * math.log10(amplitude / carrier)

    upper = level_dbc(CLOCK_HZ)
    lower = level_dbc(-CLOCK_HZ)
    floor = max(level_dbc(sign * offset) for offset in FLOOR_OFFSETS_HZ for sign in (1, -1))

    figure("in_dbm", dbm(available_power(source_tone(t, emf, args.freq, start, stop, "emf"))))
    figure("out_dbm", dbm(load_power(carrier)))
    figure("spur_upper_dbc", upper)
    figure("spur_lower_dbc", lower)
    figure("spur_dbc", max(upper, lower))
    figure("floor_dbc", floor)
    figure("max_step_ps", step * 1e12)


if __name__ == "__main__":
    raise SystemExit(run(main))
