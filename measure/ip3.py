"""Output third-order intercept from the two-tone transients."""

import argparse

from measure.wave import MeasureError, data_path, dbm, figure, load_power, read_table, run, tone

# each IM3 product with the tone beside it
SIDES = {"lower": (2.38e9, 2.42e9), "upper": (2.50e9, 2.46e9)}
WINDOW_S = 50e-9
SLOPE_TOLERANCE = 0.3

# below this the bin holds only the DFT's own rounding
FLOOR_DBC = 140


def level(path, settle):
    table = read_table(path, "time")
    t, out = table.x, table.real("out")
    start, stop = settle, settle + WINDOW_S
    result = {}
    for side, (im3_hz, tone_hz) in SIDES.items():
        tone_dbm = dbm(load_power(tone(t, out, tone_hz, start, stop)))
        im3 = load_power(tone(t, out, im3_hz, start, stop))
        if not im3 > 0 or dbm(im3) < tone_dbm - FLOOR_DBC:
            raise MeasureError(f"{path}: no IM3 product at {im3_hz / 1e9:g} GHz "
                               f"above {-FLOOR_DBC} dBc")
        im3_dbm = dbm(im3)
        result[side] = {"tone": tone_dbm, "im3": im3_dbm,
                        "oip3": tone_dbm + (tone_dbm - im3_dbm) / 2}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ip3")
    parser.add_argument("paths", nargs="*", metavar="path",
                        help="the -30 dBm run, then the -36 dBm run")
    parser.add_argument("--settle-ns", type=float, default=20.0)
    parser.add_argument("--levels", type=float, nargs=2, default=[-30.0, -36.0],
                        metavar=("HIGH", "LOW"), help="available power per tone, dBm")
    args = parser.parse_args(argv)
    if len(args.paths) not in (0, 2):
        raise MeasureError("give both data files, the -30 dBm run and then the -36 dBm run, "
                           "or neither")
    high_level, low_level = args.levels
    if not high_level > low_level:
        raise MeasureError("the first level must be the higher one")
    names = ("ip3_30.txt", "ip3_36.txt")
    paths = args.paths or [None, None]
    high = level(data_path(paths[0], names[0]), args.settle_ns * 1e-9)
    low = level(data_path(paths[1], names[1]), args.settle_ns * 1e-9)

    worse = min(high, key=lambda side: high[side]["oip3"])
    slope = (high[worse]["im3"] - low[worse]["im3"]) / (high_level - low_level)

    figure("im3_slope", slope)
    figure("im3_dbc", high[worse]["im3"] - high[worse]["tone"])
    if abs(slope - 3) <= SLOPE_TOLERANCE:
        figure("oip3_dbm", high[worse]["oip3"])
    else:
        print(f"No OIP3 is given because the {worse} IM3 product rises {slope:.2f} dB per dB, "
              f"not 3 within {SLOPE_TOLERANCE}.")


if __name__ == "__main__":
    raise SystemExit(run(main))
