#!/usr/bin/env python3
"""Plots the ring's tuning curves, frequency against vctrl for every band, one panel a corner,
from the run.log of ring bench runs (benches/ring.sp)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.bands import BANDS, LEVELS_MV, LOCK_RANGE_MHZ, read_table  # noqa: E402
from measure.waves import WaveError  # noqa: E402


def load(folder):
    log = Path(folder) / "run.log"
    try:
        return read_table(log.read_text())
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"tuning_curves.py: cannot read {log}: {error}")
    except WaveError as error:
        sys.exit(f"tuning_curves.py: {log}: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs=3, metavar="RUN", help="ring bench run folders holding run.log, tt, slow and fast")
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args()

    tables = [(Path(folder).name, load(folder)) for folder in arguments.runs]
    volts = [mv / 1000 for mv in LEVELS_MV]
    colors = plt.get_cmap("viridis")

    figure, panels = plt.subplots(1, len(tables), figsize=(9.0, 3.5), dpi=100, sharey=True)
    for axes, (corner, table) in zip(panels, tables):
        axes.axhspan(*LOCK_RANGE_MHZ, color="0.88", zorder=0)
        for band in range(BANDS):
            frequencies = [table[band, mv] for mv in LEVELS_MV]
            axes.plot(volts, frequencies, "o-", color=colors(band / (BANDS - 1)), markersize=2.5, linewidth=0.9)

        # end bands
        for band in (0, BANDS - 1):
            axes.annotate(f"band {band}", (volts[-1], table[band, LEVELS_MV[-1]]), xytext=(4, 0),
                          textcoords="offset points", va="center", fontsize=7)

        axes.set_title(corner, fontsize=9)
        axes.set_xlim(volts[0] - 0.03, volts[-1] + 0.2)
        axes.set_xticks(volts)
        axes.set_xlabel("vctrl (V)")
        axes.grid(linewidth=0.3)
    panels[0].set_ylabel("fvco (MHz)")
    figure.tight_layout()
    figure.savefig(arguments.output, metadata={"Software": "doc/plots/tuning_curves.py"})


if __name__ == "__main__":
    main()
