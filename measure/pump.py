"""Static phase error and idle error of the pump bench, from its per-segment charges and offsets."""

import math
import re

from .waves import WaveError

CODES = 16
LEVELS_MV = (350, 600, 850)
UNIT_CURRENT = 6e-6


def read_segments(text):
    """[(charge in C, idle offset in V)] for the 48 segments, code-major, from the bench's lines."""
    found = {}
    for kind, index, value in re.findall(r"(?m)^(probe_charge|idle_offset)_(\d+)\s*=\s*(\S+)\s*$", text):
        try:
            found[kind, int(index)] = float(value)
        except ValueError:
            raise WaveError(f"{kind}_{index} is not a number: {value!r}") from None
        if not math.isfinite(found[kind, int(index)]):
            raise WaveError(f"{kind}_{index} is not finite")
    count = CODES * len(LEVELS_MV)
    missing = [f"{kind}_{index}" for index in range(count) for kind in ("probe_charge", "idle_offset") if (kind, index) not in found]
    if missing:
        raise WaveError(f"the pump bench printed no {', '.join(missing[:4])}" + " and more" * (len(missing) > 4))
    return [(found["probe_charge", index], found["idle_offset", index]) for index in range(count)]


def figures(segments):
    """Each segment's static phase error (ps, positive where fdiv would lag ref) and idle error (mV), and the worst of each.

    The charge is the net charge that leaves the filter in one reference cycle with
    ref and fdiv aligned. The loop cancels it by lagging fdiv until the up pulse
    carries the same charge, so the lag is charge over Icp = (code + 8) * 6 uA.
    """
    if len(segments) != CODES * len(LEVELS_MV):
        raise WaveError(f"{len(segments)} segments, not {CODES * len(LEVELS_MV)}")
    found, phase, idle = {}, [], []
    for index, (charge, offset) in enumerate(segments):
        code, millivolts = index // len(LEVELS_MV), LEVELS_MV[index % len(LEVELS_MV)]
        phase.append(1e12 * charge / ((code + 8) * UNIT_CURRENT))
        idle.append(1e3 * offset)
        found[f"spe_{code}_{millivolts}"] = phase[-1]
        found[f"idle_{code}_{millivolts}"] = idle[-1]
    found["spe_max_ps"] = max(map(abs, phase))
    found["idle_error_mv"] = max(map(abs, idle))
    return found
