"""Static phase error, pump current and idle error of the pump bench, from its per-segment charges."""

import math
import re

from .waves import WaveError

CODES = 16
LEVELS_MV = (350, 600, 850)
# the pump bench's window ends follow the supply, so its segments are named by position
WINDOW_LEVELS = ("low", "middle", "high")
KINDS = ("probe_charge_early", "probe_charge_late", "fdiv_lag_early", "fdiv_lag_late", "idle_offset", "control_level")
# the drawn pump's own bench probes no inner node, so it prints no idle offset
CHARGE_KINDS = KINDS[:4]

# a pump current outside this range means a swapped sign, a lost pulse or a garbled log
CURRENT_RANGE_A = (5e-6, 1e-3)
LEAST_SPREAD_S = 50e-12


def read_segments(text, kinds=KINDS):
    """One dict of the printed values of kinds for each of the 48 segments, code-major."""
    found = {}
    for kind, index, value in re.findall(r"(?m)^(" + "|".join(kinds) + r")_(\d+)\s*=\s*(\S+)\s*$", text):
        try:
            number = float(value)
        except ValueError:
            raise WaveError(f"{kind}_{index} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise WaveError(f"{kind}_{index} is not finite")
        found[kind, int(index)] = number
    count = CODES * len(LEVELS_MV)
    missing = [f"{kind}_{index}" for index in range(count) for kind in kinds if (kind, index) not in found]
    if missing:
        raise WaveError(f"the pump bench printed no {', '.join(missing[:4])}" + " and more" * (len(missing) > 4))
    return [{kind: found[kind, index] for kind in kinds} for index in range(count)]


def crossing(segment):
    """(fdiv lag in s at which the pump moves no net charge, pump current in A).

    Each segment gives the charge drawn from the filter in a cycle with fdiv early
    and in one with fdiv late. The charge falls with the lag at the rate of the
    pump current, and the loop settles where it is zero.
    """
    lag_early, lag_late = segment["fdiv_lag_early"], segment["fdiv_lag_late"]
    charge_early, charge_late = segment["probe_charge_early"], segment["probe_charge_late"]
    if lag_late - lag_early < LEAST_SPREAD_S:
        raise WaveError(f"fdiv lags of {lag_early:.3e} and {lag_late:.3e} s are too close to give a slope")
    current = (charge_early - charge_late) / (lag_late - lag_early)
    if not CURRENT_RANGE_A[0] <= current <= CURRENT_RANGE_A[1]:
        raise WaveError(f"pump current of {current:.3e} A from the charge slope is implausible")
    return lag_early + charge_early / current, current


def figures(segments, idle=True, levels=LEVELS_MV):
    """Each segment's static phase error (ps, positive where fdiv lags ref), current (uA) and idle error (mV), and the worst."""
    if len(segments) != CODES * len(levels):
        raise WaveError(f"{len(segments)} segments, not {CODES * len(levels)}")
    found, phase, offsets = {}, [], []
    for index, segment in enumerate(segments):
        code, level = index // len(levels), levels[index % len(levels)]
        lag, current = crossing(segment)
        phase.append(1e12 * lag)
        found[f"spe_{code}_{level}"] = phase[-1]
        found[f"icp_{code}_{level}"] = 1e6 * current
        if idle:
            offsets.append(1e3 * segment["idle_offset"])
            found[f"idle_{code}_{level}"] = offsets[-1]
    found["spe_max_ps"] = max(map(abs, phase))
    if idle:
        found["idle_error_mv"] = max(map(abs, offsets))
    return found


def window(segments):
    """The control window that every code reached (mV): the highest of the low segments and the lowest of the high ones."""
    if len(segments) != CODES * len(WINDOW_LEVELS):
        raise WaveError(f"{len(segments)} segments, not {CODES * len(WINDOW_LEVELS)}")
    by_code = [[segment["control_level"] for segment in segments[start:start + len(WINDOW_LEVELS)]]
               for start in range(0, len(segments), len(WINDOW_LEVELS))]
    for code, reached in enumerate(by_code):
        if reached != sorted(set(reached)):
            raise WaveError(f"control levels of code {code} do not rise: {reached}")
    return {"window_low_mv": 1e3 * max(reached[0] for reached in by_code),
            "window_high_mv": 1e3 * min(reached[-1] for reached in by_code)}


def bench_figures(segments):
    """Figures of the pump bench, whose segments run at the low end, middle and high end of the window."""
    return figures(segments, levels=WINDOW_LEVELS) | window(segments)
