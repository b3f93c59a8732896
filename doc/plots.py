"""Datasheet plots from a sign-off run's data: python3 doc/plots.py [RUN_SPEC_FOLDER]."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import p1db, sparam  # noqa: E402
from measure.wave import dbm, read_table, step_peaks  # noqa: E402

HERE = Path(__file__).resolve().parent


def network_at(folder, corner):
    return sparam.network(read_table(folder / "sparam" / corner / "sparam.txt", "frequency"))


def sparam_plot(folder):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6.4), dpi=100)
    ntwk = network_at(folder, "tt")
    f = ntwk.f / 1e9
    top.plot(f, ntwk.s_db[:, 1, 0], label="S21")
    top.plot(f, ntwk.s_db[:, 0, 0], label="S11")
    top.plot(f, ntwk.s_db[:, 1, 1], label="S22")
    top.set_xscale("log")
    top.set_xlim(0.1, 10)
    top.set_ylim(-40, 30)
    top.set_title("S-parameters after trim, tt, drawn cells extracted")
    top.legend(fontsize=8)

    # S21 near the band at every corner
    for corner in CORNERS:
        ntwk = network_at(folder, corner)
        f = ntwk.f / 1e9
        near = (f > 1.5) & (f < 3.5)
        bottom.plot(f[near], ntwk.s_db[near, 1, 0], label=corner)
    bottom.set_xlim(1.5, 3.5)
    bottom.set_title("S21 at every corner")
    bottom.legend(fontsize=8)
    for ax in (top, bottom):
        ax.axvspan(2.40, 2.48, color="0.9")
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("dB")
        ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(HERE / "sparam.png")


CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def p1db_plot(folder):
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 7.6), dpi=100, sharex=True)
    for corner in CORNERS:
        run = folder / "p1db" / corner
        table = read_table(run / "p1db.txt", "time")
        rows = p1db.steps(table, 5e-9, 2.44e9, 3e-9, p1db.load_width(run / "cells.spice"))
        pin = np.array([dbm(row[2]) for row in rows])
        pout = np.array([dbm(row[3]) for row in rows])
        peaks = step_peaks(table, p1db.STRESS_COLUMNS, 5e-9)
        worst = np.max(np.vstack(list(peaks.values())), axis=0)
        top.plot(pin, pout, "o-", ms=2, label=corner)
        middle.plot(pin, pout - pin, "o-", ms=2, label=corner)
        bottom.plot(pin, worst, "o-", ms=2, label=corner)
    bottom.axhline(p1db.DEVICE_LIMIT_V, color="0.3", ls="--", lw=0.8)
    top.set_ylabel("output power (dBm)")
    top.set_title("Compression at 2.44 GHz after trim, drawn cells extracted")
    middle.set_ylabel("gain (dB)")
    bottom.set_ylabel("largest Vds or Vgd (V)")
    bottom.set_xlabel("available input power (dBm)")
    for ax in (top, middle, bottom):
        ax.grid(True, lw=0.3)
    top.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(HERE / "p1db_corners.png")


def calibration_plot(folder):
    table = read_table(folder / "whole" / "tt" / "whole.txt", "time")
    t = table.x * 1e6
    vdd = table.real("vdd")
    bits = [table.real(f"b{k}") > vdd / 2 for k in range(5)]
    code = sum(bit * 2 ** k for k, bit in enumerate(bits))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    top.plot(t, table.real("mid"), label="mid")
    top.plot(t, vdd / 2, "--", label="vdd/2")
    top.plot(t, table.real("rst_n"), lw=0.8, label="rst_n")
    top.plot(t, table.real("done"), lw=0.8, label="done")
    top.set_ylabel("V")
    top.set_title("Supply ramp, reset and calibration, whole circuit at tt")
    top.legend(fontsize=8, loc="lower right")
    bottom.step(t, code, where="post")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, 1.65)
    for ax in (top, bottom):
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(HERE / "calibration_tt.png")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/akiden/spec")
    sparam_plot(folder)
    p1db_plot(folder)
    calibration_plot(folder)


if __name__ == "__main__":
    main()
