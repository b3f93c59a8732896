#!/usr/bin/env python3
"""Compile and run the akiden_sar testbenches under Icarus Verilog and print their figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "akiden_sar.sv"

BENCHES = [
    ("akiden_sar_tb", "failures", "BENCH (PASS|FAIL)"),
    ("akiden_sar_reset_tb", "reset_unknowns", None),
]


def run(command, log):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                    text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            stream.write(f"{error}\n")
            return None, str(error)
        stream.write(result.stdout)
    return result.returncode, result.stdout


def bench(work, name, figure, verdict):
    image = work / f"{name}.vvp"
    source = ROOT / "logic" / f"{name}.sv"

    status, text = run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(source)],
                       work / f"{name}.compile.log")
    if status != 0:
        print(f"{name}: compile failed\n{text}", file=sys.stderr)
        return None

    status, text = run(["vvp", "-n", str(image)], work / f"{name}.log")
    if status is None:
        print(f"{name}: {text}", file=sys.stderr)
        return None

    # Echo everything but the figure, which is printed once at the end.
    figure_line = re.compile(rf"^{figure} = (\d+)$")
    value = None
    for line in text.splitlines():
        match = figure_line.match(line.strip())
        if match:
            value = int(match.group(1))
        else:
            print(line)

    if status != 0:
        print(f"{name}: vvp exited with {status}", file=sys.stderr)
        return None
    if value is None:
        print(f"{name}: no '{figure} = N' line", file=sys.stderr)
        return None
    if verdict:
        found = re.search(rf"^{verdict}$", text, re.MULTILINE)
        if not found or (found.group(1) == "PASS") != (value == 0):
            print(f"{name}: verdict line missing or against '{figure} = {value}'", file=sys.stderr)
            return None
    return value


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    figures = {}
    broken = False
    for name, figure, verdict in BENCHES:
        value = bench(work, name, figure, verdict)
        if value is None:
            broken = True
        else:
            figures[figure] = value

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
