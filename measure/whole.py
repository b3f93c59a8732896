"""Calibration after reset, then gain at 2.44 GHz, from the whole-circuit run."""

import argparse
import math

from measure.calib import Calibration, trimmed_before
from measure.wave import (MeasureError, available_power, data_path, figure, load_power,
                          read_table, run, source_tone, tone, whole_periods_start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.whole")
    parser.add_argument("path", nargs="?")
    parser.add_argument("--rf-start-ns", type=float, required=True)
    parser.add_argument("--freq", type=float, default=2.44e9)
    parser.add_argument("--window-ns", type=float, default=10.0)
    parser.add_argument("--window-end-ns", type=float, help="default: the end of the run")
    args = parser.parse_args(argv)
    table = read_table(data_path(args.path, "whole.txt"), "time")
    emf, out = table.real("emf"), table.real("out")
    result = Calibration(table)
    t = result.t

    rf_start = trimmed_before(result, args.rf_start_ns, "RF burst")

    stop = t[-1] if args.window_end_ns is None else args.window_end_ns * 1e-9
    start = whole_periods_start(stop, args.window_ns * 1e-9, args.freq)
    if start < rf_start:
        raise MeasureError(f"the gain window starts at {start * 1e9:.2f} ns, "
                           "before the RF burst")
    available = available_power(source_tone(t, emf, args.freq, start, stop, "emf"))
    output = load_power(tone(t, out, args.freq, start, stop))
    if not output > 0:
        raise MeasureError("the load carries no tone in the gain window")
    figure("gain_db", 10 * math.log10(output / available))


if __name__ == "__main__":
    raise SystemExit(run(main))
