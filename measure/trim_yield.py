"""Trim code and midpoint error over the mismatch samples of calib runs."""

import argparse
import re
from pathlib import Path

import numpy as np

from measure.wave import MeasureError, run

CODE_RANGE = (2, 29)
FIGURES = ("code", "mid_offset_mv")
LINE = re.compile(r"^(\w+) = (\S+)$")


def read_sample(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise MeasureError(f"{log} does not exist")
    values = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        found = LINE.match(line.strip())
        if not found:
            raise MeasureError(f"{log} line {number} is not 'name = number': {line!r}")
        try:
            values[found.group(1)] = float(found.group(2))
        except ValueError:
            raise MeasureError(f"{log} line {number}: {found.group(2)} is not numeric")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise MeasureError(f"{log} has no {', '.join(missing)}")
    return values


def corner_samples(folder):
    folders = sorted(path for path in Path(folder).glob("*_sample_*") if path.is_dir())
    if len(folders) < 2:
        raise MeasureError(f"{folder} holds {len(folders)} sample runs, two or more are needed")
    return [read_sample(path) for path in folders]


def summary(samples, name):
    values = np.array([sample[name] for sample in samples])
    return values.mean(), values.std(ddof=1), values.min(), values.max()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.trim_yield")
    parser.add_argument("folders", nargs="+", help="calib run folders, one for each corner")
    args = parser.parse_args(argv)

    print("| Corner | Samples | Figure | Mean | Sigma | Least | Greatest |")
    print("|---|---|---|---|---|---|---|")
    outside = []
    for folder in args.folders:
        samples = corner_samples(folder)
        corner = next(Path(folder).glob("*_sample_*")).name.split("_sample_")[0]
        stats = {name: summary(samples, name) for name in FIGURES}
        for name, (mean, sigma, least, greatest) in stats.items():
            print(f"| {corner} | {len(samples)} | {name} | {mean:.3f} | {sigma:.3f} "
                  f"| {least:g} | {greatest:g} |")
        mean, sigma, _, _ = stats["code"]
        low, high = mean - 3 * sigma, mean + 3 * sigma
        if low < CODE_RANGE[0] or high > CODE_RANGE[1]:
            outside.append(f"{corner} code {low:.2f} to {high:.2f}")

    if outside:
        raise MeasureError("mean plus and minus 3 sigma leaves codes "
                           f"{CODE_RANGE[0]} to {CODE_RANGE[1]}: " + "; ".join(outside))
    print(f"every corner's code mean plus and minus 3 sigma lies within "
          f"{CODE_RANGE[0]} to {CODE_RANGE[1]}")


if __name__ == "__main__":
    raise SystemExit(run(main))
