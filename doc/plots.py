"""Datasheet plots at tt from a sign-off run's data: python3 doc/plots.py [RUN_SPEC_FOLDER]."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import p1db, sparam  # noqa: E402
from measure.wave import dbm, read_table  # noqa: E402

HERE = Path(__file__).resolve().parent


def sparam_plot(folder):
    ntwk = sparam.network(read_table(folder / "sparam" / "tt" / "sparam.txt", "frequency"))
    f = ntwk.f / 1e9
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot(f, ntwk.s_db[:, 1, 0], label="S21")
    ax.plot(f, ntwk.s_db[:, 0, 0], label="S11")
    ax.plot(f, ntwk.s_db[:, 1, 1], label="S22")
    ax.axvspan(2.40, 2.48, color="0.9")
    ax.set_xscale("log")
    ax.set_xlim(0.1, 10)
    ax.set_ylim(-40, 30)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_title("S-parameters after trim, tt, drawn cells extracted")
    ax.grid(True, which="both", lw=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(HERE / "sparam_tt.png")


def p1db_plot(folder):
    run = folder / "p1db" / "tt"
    table = read_table(run / "p1db.txt", "time")
    rows = p1db.steps(table, 5e-9, 2.44e9, 3e-9, p1db.load_width(run / "cells.spice"))
    pin = np.array([dbm(row[2]) for row in rows])
    pout = np.array([dbm(row[3]) for row in rows])
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot(pin, pout, "o-", ms=3, label="output power")
    ax.plot(pin, pout - pin, "s-", ms=3, label="gain")
    ax.set_xlabel("available input power (dBm)")
    ax.set_ylabel("dBm, dB")
    ax.set_title("Compression at 2.44 GHz, tt, drawn cells extracted")
    ax.grid(True, lw=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(HERE / "p1db_tt.png")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/akiden/spec")
    sparam_plot(folder)
    p1db_plot(folder)


if __name__ == "__main__":
    main()
