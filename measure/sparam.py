"""S21, Rollett stability and the match at both ports from the AC sweep."""

import argparse

import numpy as np
import skrf

from measure.wave import MeasureError, data_path, figure, read_table, run

CENTRE_HZ = 2.44e9
STABILITY_BAND_HZ = (0.1e9, 10e9)
MATCH_BAND_HZ = (2.40e9, 2.48e9)


def network(table):
    s = np.empty((len(table.x), 2, 2), dtype=complex)
    for row, col in ((0, 0), (0, 1), (1, 0), (1, 1)):
        s[:, row, col] = table.complex(f"s{row + 1}{col + 1}")
    frequency = skrf.Frequency.from_f(table.x, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=50)


def band(ntwk, low, high):
    f = ntwk.f
    slack = 1e-9 * high
    if f[0] > low + slack or f[-1] < high - slack:
        raise MeasureError(f"the sweep {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz does not cover "
                           f"{low / 1e9:g} to {high / 1e9:g} GHz")
    return (f >= low - slack) & (f <= high + slack)


def at(ntwk, freqs):
    new = skrf.Frequency.from_f(np.atleast_1d(freqs), unit="Hz")
    return ntwk.interpolate(new, coords="polar")


def band_db(ntwk, row, col, low, high):
    """S in dB at every point of the band and at its two edges."""
    inside = band(ntwk, low, high)
    edges = at(ntwk, (low, high)).s_db[:, row, col]
    return np.concatenate((ntwk.s_db[inside, row, col], edges))


def figures(ntwk):
    """S21 at the centre, stability over 0.1 to 10 GHz, the match and the passband."""
    stable = band(ntwk, *STABILITY_BAND_HZ)
    s = ntwk.s[stable]
    if np.any(np.abs(s[:, 0, 1] * s[:, 1, 0]) == 0):
        raise MeasureError("S12 S21 is zero in the stability band, so K is undefined")
    f = ntwk.f[stable]
    k = ntwk.stability[stable]
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    k_worst = int(np.argmin(k))
    delta_worst = int(np.argmax(delta))

    band(ntwk, CENTRE_HZ, CENTRE_HZ)
    s21_db = at(ntwk, CENTRE_HZ).s_db[0, 1, 0]

    # band edges interpolated, since a log sweep puts few points in 80 MHz
    s11_max_db = np.max(band_db(ntwk, 0, 0, *MATCH_BAND_HZ))
    s22_max_db = np.max(band_db(ntwk, 1, 1, *MATCH_BAND_HZ))
    s21_band_db = band_db(ntwk, 1, 0, *MATCH_BAND_HZ)

    peak = int(np.argmax(ntwk.s_db[:, 1, 0]))
    return {
        "s21_db": s21_db,
        "k_min": k[k_worst],
        "k_min_ghz": f[k_worst] / 1e9,
        "delta_max": delta[delta_worst],
        "delta_max_ghz": f[delta_worst] / 1e9,
        "s11_max_db": s11_max_db,
        "s21_peak_ghz": ntwk.f[peak] / 1e9,
        "s21_peak_db": ntwk.s_db[peak, 1, 0],
        "s21_flatness_db": np.max(s21_band_db) - np.min(s21_band_db),
        "s22_max_db": s22_max_db,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sparam")
    parser.add_argument("path", nargs="?")
    parser.add_argument("--low-gain", metavar="FILE",
                        help="the low-gain sweep beside the data: its figures end in _lo, and "
                             "step_db is S21 high minus S21 low at 2.44 GHz")
    args = parser.parse_args(argv)
    data = data_path(args.path, "sparam.txt")
    high = figures(network(read_table(data, "frequency")))
    for name, value in high.items():
        figure(name, value)
    if args.low_gain:
        low = figures(network(read_table(data.parent / args.low_gain, "frequency")))
        for name, value in low.items():
            figure(f"{name}_lo", value)
        figure("step_db", high["s21_db"] - low["s21_db"])


if __name__ == "__main__":
    raise SystemExit(run(main))
