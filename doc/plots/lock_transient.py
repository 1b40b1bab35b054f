#!/usr/bin/env python3
"""Plots a loop bench run: the settling run's control voltage and phase error, and the
ten transistor cycles against the model on the same step (tables from benches/loop.py)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.waves import read_table  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    table = read_table(folder / "settling.txt")
    settling = np.loadtxt(folder / "settling_phase_error.txt")
    transistors = np.loadtxt(folder / "transistor_phase_error.txt")
    model_file = folder / "model_phase_error.txt"
    start = settling[0, 0]

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.6), dpi=100)
    top.plot((table["time"] - start) * 1e6, table["v(vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"settling run at {folder.name}, 1 ns step at N = 20\n(extracted pump, other blocks from the schematic, behavioural oscillator and divider)", fontsize=9)
    middle.plot((settling[:, 0] - start) * 1e6, settling[:, 1] * 1e12, ".-", markersize=3, linewidth=0.6)
    middle.axhline(settling[-1, 1] * 1e12, color="grey", linewidth=0.5)
    middle.set_ylabel("fdiv - ref (ps)")
    middle.set_xlabel("time after the first reference edge (us)")
    for axis in (top, middle):
        axis.set_xlim(0, (settling[-1, 0] - start) * 1e6)

    cycles = np.arange(len(transistors))
    bottom.plot(cycles, transistors[:, 1] * 1e12, "o-", markersize=3, linewidth=0.8, label="transistors")
    if model_file.is_file():
        model = np.loadtxt(model_file)
        bottom.plot(np.arange(len(model)), model[:, 1] * 1e12, "s--", markersize=3, linewidth=0.8, label="model")
    bottom.set_ylabel("fdiv - ref (ps)")
    bottom.set_xlabel("reference cycle after the step")
    bottom.set_title(f"ten cycles on transistors from lock (extracted pump) and the model, {folder.name}", fontsize=9)
    bottom.legend(fontsize=8)
    for axis in (top, middle, bottom):
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lock_transient.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
