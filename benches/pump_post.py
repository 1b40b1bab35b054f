#!/usr/bin/env python3
"""Static phase error and idle error from the pump bench's log, run by signoff after each run of benches/pump.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.pump import figures, read_segments  # noqa: E402
from measure.waves import WaveError  # noqa: E402

if __name__ == "__main__":
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise WaveError(f"{log}: no such log")
        for name, value in figures(read_segments(log.read_text(errors="replace"))).items():
            print(f"{name} = {value:.6g}")
    except WaveError as error:
        print(f"pump_post: {error}", file=sys.stderr)
        sys.exit(1)
