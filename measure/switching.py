"""Envelope settling and midpoint excursion after each gain_lo edge."""

import argparse
import math

import numpy as np
from scipy.interpolate import CubicSpline

from measure.wave import (GRID_POINTS_PER_PERIOD, MIN_SAMPLES_PER_PERIOD, MeasureError,
                          crossings, data_path, dbm, figure, load_power, read_table, run, supply)

BAND_DB = 0.2
STEADY_DB = 0.05
MIN_STEP_DB = 1.0
FINAL_NS = 5.0
# The final and reference levels stop this far short of the next edge, because the sliding
# window and the buffer's switching reach a little ahead of the gain_lo crossing.
GUARD_NS = 2.0


class Envelope:
    """Tone amplitude and mean over a sliding whole period, on a uniform grid.

    The samples go through a cubic spline onto GRID_POINTS_PER_PERIOD points a period,
    and each value belongs to the centre of its period.
    """

    def __init__(self, t, out, mid, freq):
        largest = np.max(np.diff(t))
        if largest > 1 / (MIN_SAMPLES_PER_PERIOD * freq):
            raise MeasureError(f"time step of {largest * 1e12:.1f} ps is too coarse for "
                               f"{freq / 1e9:.4f} GHz")
        keep = np.concatenate((np.diff(t) > 0, [True]))
        times = t[keep]
        points = GRID_POINTS_PER_PERIOD
        spacing = 1 / (freq * points)
        grid = times[0] + spacing * np.arange(math.floor((times[-1] - times[0]) / spacing) + 1)
        if len(grid) <= points:
            raise MeasureError(f"the table holds less than a period of {freq / 1e9:.4f} GHz")

        rotated = CubicSpline(times, out[keep])(grid) * np.exp(-2j * np.pi * freq * grid)
        sums = np.concatenate(([0], np.cumsum(rotated)))
        self.amplitude = 2 / points * np.abs(sums[points:] - sums[:-points])
        sums = np.concatenate(([0], np.cumsum(CubicSpline(times, mid[keep])(grid))))
        self.mid = (sums[points:] - sums[:-points]) / points
        self.t = grid[:len(self.amplitude)] + (points - 1) * spacing / 2
        if not np.all(self.amplitude > 0):
            raise MeasureError("rf_out carries no tone at some point")
        self.db = 20 * np.log10(self.amplitude)

    def inside(self, start, stop, what):
        if start < self.t[0] or stop > self.t[-1]:
            raise MeasureError(f"{what} {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside "
                               f"the envelope ({self.t[0] * 1e9:.2f} to {self.t[-1] * 1e9:.2f} ns)")
        return (self.t >= start) & (self.t <= stop)

    def level(self, start, stop, what):
        """Mean amplitude and mid over [start, stop], which must be steady."""
        inside = self.inside(start, stop, what)
        spread = np.ptp(self.db[inside])
        if spread > STEADY_DB:
            raise MeasureError(f"the envelope has not settled {what}: it moves by {spread:.3f} dB "
                               f"from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        return np.mean(self.amplitude[inside]), np.mean(self.mid[inside])


def edges(t, gain_lo, vdd):
    rising = crossings(t, gain_lo, vdd / 2, rising=True, hysteresis=0.1 * vdd)
    falling = crossings(t, gain_lo, vdd / 2, rising=False, hysteresis=0.1 * vdd)
    for name, found in (("rising", rising), ("falling", falling)):
        if len(found) != 1:
            raise MeasureError(f"gain_lo has {len(found)} {name} edges, exactly one was expected")
    return rising[0], falling[0]


def settle(envelope, edge, other, min_window, rising):
    """Settling time, levels before and after, and the midpoint excursion of one edge."""
    guard, final = GUARD_NS * 1e-9, FINAL_NS * 1e-9
    stop = envelope.t[-1] if other < edge else min(other - guard, envelope.t[-1])
    if stop - edge < min_window:
        raise MeasureError(f"the window after the edge at {edge * 1e9:.2f} ns is "
                           f"{(stop - edge) * 1e9:.1f} ns, shorter than {min_window * 1e9:g} ns")
    before, mid_before = envelope.level(edge - guard - final, edge - guard,
                                        f"before the edge at {edge * 1e9:.2f} ns")
    after, _ = envelope.level(stop - final, stop, f"by the end of the window after "
                                                  f"the edge at {edge * 1e9:.2f} ns")

    step = 20 * math.log10(before / after)
    if (step if rising else -step) < MIN_STEP_DB:
        direction = "fall" if rising else "rise"
        raise MeasureError(f"the envelope does not {direction} by {MIN_STEP_DB:g} dB after the "
                           f"edge at {edge * 1e9:.2f} ns ({-step:+.3f} dB)")

    window = envelope.inside(edge, stop, "the window")
    times = envelope.t[window]
    deviation = np.abs(envelope.db[window] - 20 * math.log10(after))
    outside = np.nonzero(deviation > BAND_DB)[0]
    if len(outside) == 0:
        raise MeasureError(f"the envelope is within {BAND_DB} dB of its final level "
                           f"at the edge at {edge * 1e9:.2f} ns")
    last = outside[-1]
    fraction = (deviation[last] - BAND_DB) / (deviation[last] - deviation[last + 1])
    settled = times[last] + fraction * (times[last + 1] - times[last])

    excursion = np.max(np.abs(envelope.mid[window] - mid_before))
    return settled - edge, before, after, excursion


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.switching")
    parser.add_argument("path", nargs="?")
    parser.add_argument("--freq", type=float, default=2.44e9)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--min-window-ns", type=float, default=140.0)
    args = parser.parse_args(argv)
    vdd = supply(args.vdd)
    table = read_table(data_path(args.path, "switching.txt"), "time")
    t = table.x
    out, gain_lo, mid = table.real("rf_out"), table.real("gain_lo"), table.real("mid")

    rise, fall = edges(t, gain_lo, vdd)
    envelope = Envelope(t, out, mid, args.freq)
    window = args.min_window_ns * 1e-9
    to_lo = settle(envelope, rise, fall, window, rising=True)
    to_hi = settle(envelope, fall, rise, window, rising=False)

    figures = {
        "settle_to_lo_ns": to_lo[0] * 1e9,
        "settle_to_hi_ns": to_hi[0] * 1e9,
        "step_db": 20 * math.log10(to_hi[2] / to_lo[2]),
        "mid_excursion_mv": max(to_lo[3], to_hi[3]) * 1e3,
    }
    for name, result in (("to_lo", to_lo), ("to_hi", to_hi)):
        figures[f"{name}_before_dbm"] = dbm(load_power(result[1]))
        figures[f"{name}_after_dbm"] = dbm(load_power(result[2]))
    for name, value in figures.items():
        figure(name, value)


if __name__ == "__main__":
    raise SystemExit(run(main))
