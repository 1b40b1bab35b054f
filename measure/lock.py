"""Lock figures of a closed-loop run: phase error per reference cycle, hold, count and power."""

import numpy as np

from .waves import WaveError, average


def phase_errors(ref_edges, div_edges):
    """[(reference edge time, fdiv edge time minus reference edge time)] for each reference edge.

    Each reference edge is paired with the divider edge nearest to it, which must lie
    within half a reference period. Positive means the divider lags.
    """
    ref_edges, div_edges = np.asarray(ref_edges, float), np.asarray(div_edges, float)
    if ref_edges.size < 2 or div_edges.size < 1:
        raise WaveError("too few reference or divider edges")
    half = np.median(np.diff(ref_edges)) / 2
    pairs = []
    for edge in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) < half:
            pairs.append((edge, nearest - edge))
    if not pairs:
        raise WaveError("no divider edge lies within half a period of a reference edge")
    return np.array(pairs)


def hold_cycles(errors, tolerance):
    """Reference cycles at the end whose phase error stays within tolerance of the last one."""
    errors = np.asarray(errors, float)
    if errors.size == 0:
        raise WaveError("no phase errors")
    final = errors[-1]
    held = 0
    for error in errors[::-1]:
        if abs(error - final) > tolerance:
            break
        held += 1
    return held


def count_error(ref_edges, vco_edges, ratio, cycles):
    """Oscillator edges over the last cycles reference periods, less ratio times cycles."""
    ref_edges, vco_edges = np.asarray(ref_edges, float), np.asarray(vco_edges, float)
    if cycles < 1 or ref_edges.size <= cycles:
        raise WaveError(f"{cycles} cycles asked of {ref_edges.size} reference edges")
    start, stop = ref_edges[-1 - cycles], ref_edges[-1]
    if vco_edges.size == 0 or vco_edges[0] > start:
        raise WaveError("the oscillator's edges do not cover the counted window")
    counted = int(np.count_nonzero((vco_edges >= start) & (vco_edges < stop)))
    return counted - ratio * cycles


def supply_power(time, current, volts, start, stop):
    """Power drawn from a supply source, in W. ngspice gives a source's current into its
    positive node, so a supply that delivers power shows a negative current."""
    return -volts * average(time, current, start, stop)
