"""Band-set figures of the ring bench: range, overlap, tuning and gain."""

import re

from .waves import WaveError

LEVELS_MV = (350, 600, 850)
BANDS = 16
LOCK_RANGE_MHZ = (800, 1000)
WINDOW_ENDS = ("low", "high")
# levels closer than this are one level, as the window's ends can meet 0.35 or 0.85 V
SAME_LEVEL_V = 1e-3


def read_table(text):
    """{(band, millivolts): MHz} from the bench's lines f_b<band>_<mV> = value."""
    found = {}
    for band, millivolts, value in re.findall(r"(?m)^f_b(\d+)_(\d+)\s*=\s*(\S+)\s*$", text):
        try:
            found[int(band), int(millivolts)] = float(value)
        except ValueError:
            raise WaveError(f"f_b{band}_{millivolts} is not a number: {value!r}") from None
    missing = [f"f_b{band}_{mv}" for band in range(BANDS) for mv in LEVELS_MV if (band, mv) not in found]
    if missing:
        raise WaveError(f"the ring bench printed no {', '.join(missing[:4])}" + " and more" * (len(missing) > 4))
    return found


def overlap_pct(low, high, other_low, other_high):
    """Overlap of two bands' frequency spans as a share of the narrower span; negative for a gap."""
    if high <= low or other_high <= other_low:
        raise WaveError("a band's frequency does not rise over the control window")
    common = min(high, other_high) - max(low, other_low)
    return 100 * common / min(high - low, other_high - other_low)


def figures(table):
    low, middle, high = ([table[band, mv] for band in range(BANDS)] for mv in LEVELS_MV)
    overlaps = [overlap_pct(low[k], high[k], low[k + 1], high[k + 1]) for k in range(BANDS - 1)]
    tuning = [100 * (high[k] - low[k]) / middle[k] for k in range(BANDS)]
    step = (LEVELS_MV[1] - LEVELS_MV[0]) / 1000
    slopes = [slope for k in range(BANDS) if high[k] >= LOCK_RANGE_MHZ[0] and low[k] <= LOCK_RANGE_MHZ[1]
              for slope in ((middle[k] - low[k]) / step, (high[k] - middle[k]) / step)]
    if not slopes:
        raise WaveError(f"no band reaches {LOCK_RANGE_MHZ[0]} to {LOCK_RANGE_MHZ[1]} MHz")
    return {
        "fmin_mhz": min(low + middle + high), "fmax_mhz": max(low + middle + high),
        "overlap_min_pct": min(overlaps), "tuning_min_pct": min(tuning), "tuning_max_pct": max(tuning),
        "kvco_min_mhz_v": min(slopes), "kvco_max_mhz_v": max(slopes),
    }


def read_window(text):
    """Ends of the verified window (V) and {(band, end): MHz} from the bench's lines
    window_<end>_v = value and f_b<band>_<end> = value."""
    ends = {}
    for end in WINDOW_ENDS:
        found = re.findall(rf"(?m)^window_{end}_v\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise WaveError(f"the ring bench printed {len(found)} lines window_{end}_v, one is needed")
        try:
            ends[end] = float(found[0])
        except ValueError:
            raise WaveError(f"window_{end}_v is not a number: {found[0]!r}") from None
    if not ends["low"] <= LEVELS_MV[0] / 1000 + SAME_LEVEL_V or not ends["high"] >= LEVELS_MV[-1] / 1000 - SAME_LEVEL_V:
        raise WaveError(f"the verified window {ends['low']:g} to {ends['high']:g} V does not hold 0.35 to 0.85 V")
    table = {}
    for band, end, value in re.findall(r"(?m)^f_b(\d+)_(low|high)\s*=\s*(\S+)\s*$", text):
        try:
            table[int(band), end] = float(value)
        except ValueError:
            raise WaveError(f"f_b{band}_{end} is not a number: {value!r}") from None
    missing = [f"f_b{band}_{end}" for band in range(BANDS) for end in WINDOW_ENDS if (band, end) not in table]
    if missing:
        raise WaveError(f"the ring bench printed no {', '.join(missing[:4])}" + " and more" * (len(missing) > 4))
    return ends, table


def window_figures(table, ends, window):
    """Least frequency step between adjacent levels over the verified window in any band, and
    the band set's ends there. table holds the 350, 600 and 850 mV points, window the ends'."""
    steps, every = [], []
    for band in range(BANDS):
        points = [(ends["low"], window[band, "low"])] + [(mv / 1000, table[band, mv]) for mv in LEVELS_MV]
        points.append((ends["high"], window[band, "high"]))
        every += [mhz for _, mhz in points]
        for (volts, mhz), (next_volts, next_mhz) in zip(points, points[1:]):
            if next_volts - volts > SAME_LEVEL_V:
                steps.append((next_mhz - mhz, band))
    step, band = min(steps)
    return {"window_step_min_mhz": step, "window_step_min_band": band, "window_fmin_mhz": min(every), "window_fmax_mhz": max(every)}


def read_bench(text):
    return read_table(text), read_window(text)


def bench_figures(tables):
    table, (ends, window) = tables
    return figures(table) | window_figures(table, ends, window)
