#!/usr/bin/env python3
"""Plots the closed-loop phase noise by source from a phase_noise.txt that model/noise.py wrote."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.noise import BAND_HZ, read_phase_noise  # noqa: E402

STYLE = {"ring": "-", "bias": "-", "pump": "--", "filter": ":", "total": "-"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="phase_noise.txt of a blocks run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run, for example 'blocks bench at slow (schematic)'")
    arguments = parser.parse_args()

    freqs, sources = read_phase_noise(arguments.table)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, level in sources.items():
        width = 1.6 if name == "total" else 1.0
        color = "black" if name == "total" else None
        axes.semilogx(freqs, level, STYLE.get(name, "-"), linewidth=width, color=color, label=name)
    axes.axvspan(*BAND_HZ, color="0.93", zorder=0)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, metadata={"Software": "doc/plots/phase_noise.py"})


if __name__ == "__main__":
    main()
