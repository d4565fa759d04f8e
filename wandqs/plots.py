"""Plots for the documents, from a lane run's folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def eye(folder, output):
    data = np.load(Path(folder) / "eye.npz")
    ui = float(data["ui"])
    start = float(data["first_bit"]) + float(data["path"]) + 4 * ui
    stop = float(data["first_bit"]) + float(data["path"]) + int(data["bits"]) * ui
    time = data["time"]
    wave = data["slice"]
    inside = (time > start) & (time < stop)
    # two UI wide traces, centred on the sampling phase
    offset = float(data["sample_phase"]) - ui
    phase = np.mod(time[inside] - offset, 2 * ui)
    values = wave[inside]
    breaks = np.where(np.diff(phase) < 0)[0] + 1

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    for piece_time, piece_value in zip(np.split(phase, breaks), np.split(values, breaks)):
        axes.plot((piece_time - ui) * 1e12, piece_value, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.axvline(0, color="tab:red", linewidth=1, label="sampling instant (clk_e, clk_o)")
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("out_p - out_n (V)")
    axes.set_title(f"{Path(folder).name}: deskew output (slicer input), schematic lane run, {int(data['bits'])} bits")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "eye":
        raise SystemExit("usage: python3 -m wandqs.plots eye RUN_FOLDER OUTPUT.png")
    eye(sys.argv[2], sys.argv[3])
