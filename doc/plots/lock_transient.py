#!/usr/bin/env python3
"""Plots the control voltage and the detector's phase error of a loop run (tables from benches/loop.py)."""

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
    table = read_table(folder / "loop.txt")
    errors = np.loadtxt(folder / "phase_error.txt")
    start = errors[0, 0]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    top.plot((table["time"] - start) * 1e6, table["v(vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot((errors[:, 0] - start) * 1e6, errors[:, 1] * 1e12, ".-", markersize=3, linewidth=0.6)
    bottom.axhline(errors[-1, 1] * 1e12, color="grey", linewidth=0.5)
    bottom.set_ylabel("fdiv - ref (ps)")
    bottom.set_xlabel("time after the first reference edge (us)")
    top.set_title(f"loop on transistors, {folder.name}: 1 ns phase step at N = 20", fontsize=9)
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lock_transient.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
