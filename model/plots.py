"""PNG plots of the model records, one figure for each record over the corners."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.wave import MeasureError, run  # noqa: E402
from model.records import run_folder  # noqa: E402


def table(path):
    if not path.is_file():
        raise MeasureError(f"{path} does not exist (make model-records)")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plots")
    parser.add_argument("base")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    base = Path(args.base)
    folders = {corner: run_folder(base, corner) for corner in args.corners}

    # AM-AM and AM-PM
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, folder in folders.items():
        data = table(folder / "amam.csv")
        gain_axis.plot(data["output_dbm"], data["gain_db"], label=corner)
        phase_axis.plot(data["output_dbm"], data["phase_deg"], label=corner)
    gain_axis.set_ylabel("Gain (dB)")
    phase_axis.set_ylabel("Phase change (deg)")
    phase_axis.set_xlabel("Output power at 2.44 GHz (dBm)")
    gain_axis.legend(fontsize=8)
    gain_axis.grid(True, alpha=0.3)
    phase_axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(base / "model_amam.png", dpi=90)
    plt.close(figure)

    # two tones
    figure, axis = plt.subplots(figsize=(6, 4))
    for index, (corner, folder) in enumerate(folders.items()):
        data = table(folder / "two_tone.csv")
        color = f"C{index}"
        axis.plot(data["tone_available_dbm"], data["tone_out_dbm"], color=color, label=corner)
        axis.plot(data["tone_available_dbm"], data["im3_out_dbm"], color=color, linestyle="--")
    axis.set_xlabel("Available power per tone (dBm)")
    axis.set_ylabel("Output per tone, solid, and IM3, dashed (dBm)")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(base / "model_two_tone.png", dpi=90)
    plt.close(figure)

    # midpoint against code
    figure, axis = plt.subplots(figsize=(6, 4))
    for index, (corner, folder) in enumerate(folders.items()):
        data = table(folder / "mid.csv")
        on = data["half"] == 1
        color = f"C{index}"
        axis.plot(data["code"][on], data["model_v"][on], color=color, label=corner)
        axis.plot(data["code"][on], data["transistors_v"][on], color=color, marker=".",
                  linestyle="none")
    axis.set_xlabel("Trim code, half-unit on")
    axis.set_ylabel("Midpoint, model line and transistor dots (V)")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(base / "model_mid.png", dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(run(main))
