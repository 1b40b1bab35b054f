"""Band-set figures of the ring bench: range, overlap, tuning and gain."""

import re

from .waves import WaveError

LEVELS_MV = (350, 600, 850)
BANDS = 16
LOCK_RANGE_MHZ = (800, 1000)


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
