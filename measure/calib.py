"""Trim result and timing of the start-up calibration."""

import argparse

import numpy as np

from measure.wave import MeasureError, average, crossings, data_path, figure, read_table, run

BITS = ("b0", "b1", "b2", "b3", "b4")
RESET_CODE = 0b10000
SETTLED_S = 100e-9

# logic band either side of vdd/2, as a part of the supply
BAND = 0.1


class Calibration:
    def __init__(self, table):
        self.table = table
        self.t = table.x
        self.vdd = table.real("vdd")
        for name in ("clk", "rst_n", "done", "mid") + BITS:
            table.real(name)
        self.half = self.vdd / 2
        self.band = BAND * np.max(self.vdd)

    def rises(self, name):
        return crossings(self.t, self.table[name], self.half, rising=True, hysteresis=self.band)

    def edges(self):
        """The reset release and the first rise of done after it.

        A reset during calibration restarts it, so the release that counts is
        the last one before done rises.
        """
        releases = self.rises("rst_n")
        if len(releases) == 0:
            raise MeasureError("rst_n never rises")
        dones = self.rises("done")
        dones = dones[dones > releases[0]]
        if len(dones) == 0:
            raise MeasureError("done never rises after reset release")
        done = dones[0]
        release = releases[releases < done][-1]
        return release, done

    def cycles(self, release, done):
        clocks = self.rises("clk")
        return int(np.count_nonzero((clocks > release) & (clocks < done)))

    def level(self, name, time):
        value = np.interp(time, self.t, self.table[name])
        half = np.interp(time, self.t, self.half)
        if abs(value - half) < self.band:
            raise MeasureError(f"{name} is at {value:.3f} V at {time * 1e9:.1f} ns, "
                               "between the logic levels")
        return value > half

    def code(self, time):
        return sum(int(self.level(name, time)) << bit for bit, name in enumerate(BITS))

    def offset_mv(self, start, stop, what):
        if start < self.t[0]:
            raise MeasureError(f"{what} needs data from {start * 1e9:.1f} ns, "
                               f"the run starts at {self.t[0] * 1e9:.1f} ns")
        return 1e3 * average(self.t, self.table["mid"] - self.half, start, stop)


def trimmed(result, stop, release, done):
    """Done cycles, code and mid error for the trim that holds up to stop."""
    if done > stop - SETTLED_S:
        raise MeasureError(f"done rises at {done * 1e9:.1f} ns, less than "
                           f"{SETTLED_S * 1e9:.0f} ns before {stop * 1e9:.1f} ns")
    if not result.level("done", stop):
        raise MeasureError(f"done has fallen again by {stop * 1e9:.1f} ns")
    figure("done_cycles", result.cycles(release, done))
    figure("code", result.code(stop))
    offset = result.offset_mv(stop - SETTLED_S, stop, "the trimmed mid error")
    figure("mid_error_mv", abs(offset))
    return offset


def trimmed_before(result, start_ns, what):
    """Trim figures of a run whose RF (what) starts at start_ns, after the calibration."""
    start = start_ns * 1e-9
    if not result.t[0] < start < result.t[-1]:
        raise MeasureError(f"the {what} at {start_ns:g} ns lies outside the run")
    release, done = result.edges()
    trimmed(result, start, release, done)
    return start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.calib")
    parser.add_argument("path", nargs="?")
    args = parser.parse_args(argv)
    result = Calibration(read_table(data_path(args.path, "calib.txt"), "time"))
    release, done = result.edges()

    untrimmed = result.offset_mv(release - SETTLED_S, release, "the untrimmed error")
    for time in (release - SETTLED_S, release):
        code = result.code(time)
        if code != RESET_CODE:
            raise MeasureError(f"the code is {code:05b} at {time * 1e9:.1f} ns, "
                               f"not the reset code {RESET_CODE:05b}")

    offset = trimmed(result, result.t[-1], release, done)
    figure("mid_offset_mv", offset)
    figure("untrimmed_error_mv", abs(untrimmed))


if __name__ == "__main__":
    raise SystemExit(run(main))
