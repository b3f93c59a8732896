"""Datasheet plots from a sign-off run's data: python3 doc/plots.py [RUN_SPEC_FOLDER]."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import p1db, sparam, switching  # noqa: E402
from measure.wave import dbm, load_power, read_table, step_peaks  # noqa: E402

HERE = Path(__file__).resolve().parent


CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# the sparam bench's two sweeps, and the two p1db benches
MODES = {"high gain": ("sparam.txt", "p1db", "-"), "low gain": ("sparam_lo.txt", "p1db_lo", "--")}


def network_at(folder, corner, name="sparam.txt"):
    return sparam.network(read_table(folder / "sparam" / corner / name, "frequency"))


def sparam_plot(folder):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6.4), dpi=100)
    for mode, (name, _, style) in MODES.items():
        ntwk = network_at(folder, "tt", name)
        f = ntwk.f / 1e9
        for (row, col), colour in (((1, 0), "C0"), ((0, 0), "C1"), ((1, 1), "C2")):
            top.plot(f, ntwk.s_db[:, row, col], style, color=colour,
                     label=f"S{row + 1}{col + 1}, {mode}")
    top.set_xscale("log")
    top.set_xlim(0.1, 10)
    top.set_ylim(-40, 30)
    top.set_title("S-parameters after trim, tt, drawn cells extracted")
    top.legend(fontsize=7, ncol=2)

    # S21 near the band at every corner, both modes
    for number, corner in enumerate(CORNERS):
        for mode, (name, _, style) in MODES.items():
            ntwk = network_at(folder, corner, name)
            f = ntwk.f / 1e9
            near = (f > 1.5) & (f < 3.5)
            bottom.plot(f[near], ntwk.s_db[near, 1, 0], style, color=f"C{number}",
                        label=corner if mode == "high gain" else None)
    bottom.set_xlim(1.5, 3.5)
    bottom.set_title("S21 at every corner, high gain solid, low gain dashed")
    bottom.legend(fontsize=8)
    for ax in (top, bottom):
        ax.axvspan(2.40, 2.48, color="0.9")
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("dB")
        ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(HERE / "sparam.png")


def p1db_plot(folder):
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 7.6), dpi=100, sharex=True)
    for number, corner in enumerate(CORNERS):
        for mode, (_, bench, style) in MODES.items():
            run = folder / bench / corner
            table = read_table(run / "p1db.txt", "time")
            rows = p1db.steps(table, 5e-9, 2.44e9, 3e-9, p1db.load_width(run / "cells.spice"))
            pin = np.array([dbm(row[2]) for row in rows])
            pout = np.array([dbm(row[3]) for row in rows])
            peaks = step_peaks(table, p1db.STRESS_COLUMNS, 5e-9)
            worst = np.max(np.vstack(list(peaks.values())), axis=0)
            label = corner if mode == "high gain" else None
            colour = f"C{number}"
            top.plot(pin, pout, style, marker="o", ms=2, color=colour, label=label)
            middle.plot(pin, pout - pin, style, marker="o", ms=2, color=colour)
            bottom.plot(pin, worst, style, marker="o", ms=2, color=colour)
    bottom.axhline(p1db.DEVICE_LIMIT_V, color="0.3", ls=":", lw=0.8)
    top.set_ylabel("output power (dBm)")
    top.set_title("Compression at 2.44 GHz, high gain solid, low gain dashed")
    middle.set_ylabel("gain (dB)")
    bottom.set_ylabel("largest Vds or Vgd (V)")
    bottom.set_xlabel("available input power (dBm)")
    for ax in (top, middle, bottom):
        ax.grid(True, lw=0.3)
    top.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(HERE / "p1db_corners.png")


def switching_plot(folder):
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.4), dpi=100, sharex=True,
                                              gridspec_kw={"height_ratios": [3, 2, 1]})
    for number, corner in enumerate(CORNERS):
        table = read_table(folder / "switching" / corner / "switching.txt", "time")
        envelope = switching.Envelope(table.x, table.real("rf_out"), table.real("mid"), 2.44e9)
        t = envelope.t * 1e9
        top.plot(t, [dbm(load_power(level)) for level in envelope.amplitude],
                 color=f"C{number}", label=corner)
        rise, _ = switching.edges(table.x, table.real("gain_lo"), table.real("gain_lo").max())
        before = envelope.mid[np.searchsorted(envelope.t, rise - 2e-9)]
        middle.plot(t, 1e3 * (envelope.mid - before), color=f"C{number}")
        if corner == "tt":
            bottom.plot(table.x * 1e9, table.real("gain_lo"), color="C0")
    top.set_ylabel("rf_out (dBm)")
    top.set_title("gain_lo edges under a -30 dBm tone, drawn cells extracted")
    top.legend(fontsize=8)
    middle.set_ylabel("mid, change (mV)")
    bottom.set_ylabel("gain_lo (V)")
    bottom.set_xlabel("time (ns)")
    for ax in (top, middle, bottom):
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(HERE / "switching.png")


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
    switching_plot(folder)
    calibration_plot(folder)


if __name__ == "__main__":
    main()
