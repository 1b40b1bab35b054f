#!/usr/bin/env python3
"""Figures from a bench's log, run by signoff after each run of the deck: post.py ring|pump|pumpcell|clock."""

import os
import sys
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bands, duty, pump  # noqa: E402
from measure.waves import WaveError  # noqa: E402

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))


def clock_runs(text):
    """Duty of every cycle at the clock tree's input, after the converter and after the tree's buffer."""
    return {prefix: duty.read_runs(FOLDER, text, column) for prefix, column in
            (("", "v(clk_out)"), ("d2c_", "v(clk)"), ("tree_", "v(tree)"))}


def clock_figures(runs):
    return {name: value for prefix, duties in runs.items() for name, value in duty.figures(duties, prefix).items()}


READERS = {
    "ring": (bands.read_bench, bands.bench_figures),
    "pump": (pump.read_segments, pump.bench_figures),
    "pumpcell": (partial(pump.read_segments, kinds=pump.CHARGE_KINDS), partial(pump.figures, idle=False)),
    "clock": (clock_runs, clock_figures),
}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in READERS:
        sys.exit(f"usage: post.py {'|'.join(READERS)}")
    read, figures = READERS[sys.argv[1]]
    log = FOLDER / "run.log"
    try:
        if not log.is_file():
            raise WaveError(f"{log}: no such log")
        for name, value in figures(read(log.read_text(errors="replace"))).items():
            print(f"{name} = {value:.6g}")
    except WaveError as error:
        print(f"post {sys.argv[1]}: {error}", file=sys.stderr)
        sys.exit(1)
