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


def hold_cycles(errors, tolerance, limit):
    """Reference cycles at the end whose phase error stays within tolerance of the last one,
    counted only when the last one lies within limit. A loop whose pump never acts holds
    its starting error exactly, so a held error beyond the static phase error reads 0."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size == 0:
        raise WaveError("no phase errors")
    if not np.all(np.isfinite(errors)):
        raise WaveError("a phase error is not a finite number")
    if not (tolerance > 0 and limit > 0):
        raise WaveError(f"tolerance {tolerance} and limit {limit} must be positive")
    final = errors[-1]
    if abs(final) > limit:
        return 0
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    return int(errors.size - (outside[-1] + 1 if outside.size else 0))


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


def cycle_counts(divider_edges, vco_edges, cycles):
    """Oscillator edges in each of the first cycles divider periods, counted from one
    divider edge to the next, so that a phase step of the reference reads as no count."""
    divider_edges, vco_edges = np.asarray(divider_edges, float), np.asarray(vco_edges, float)
    if cycles < 1 or divider_edges.size <= cycles:
        raise WaveError(f"{cycles} divider periods asked of {divider_edges.size} divider edges")
    if np.any(np.diff(divider_edges) <= 0) or np.any(np.diff(vco_edges) <= 0):
        raise WaveError("edge times do not rise")
    start, stop = divider_edges[0], divider_edges[cycles]
    if vco_edges.size == 0 or vco_edges[0] > start or vco_edges[-1] < stop:
        raise WaveError("the oscillator's edges do not cover the counted divider periods")
    indices = np.searchsorted(vco_edges, divider_edges[: cycles + 1], side="left")
    return np.diff(indices)


def slip_count(divider_edges, vco_edges, ratio, cycles):
    """Sum over the first cycles divider periods of each period's count less the ratio, in magnitude."""
    return int(np.sum(np.abs(cycle_counts(divider_edges, vco_edges, cycles) - ratio)))


def wrong_corrections(errors, time, vctrl, threshold, cycles, before=0.2e-9, after=1e-9):
    """Reference cycles whose pump pulse moves vctrl with the sign that grows the phase error.

    errors holds rows of (reference edge, phase error), positive where fdiv lags,
    which needs vctrl to rise. The change is taken across the pulse, from before
    the earlier of the two edges to after the later one, because over a whole
    cycle vctrl still relaxes into the filter's large capacitor through its
    resistor and can fall while the pump charges it. A cycle whose error is
    within threshold is not counted, and one with no change at all counts as wrong.
    """
    errors = np.asarray(errors, float)
    time, vctrl = np.asarray(time, float), np.asarray(vctrl, float)
    if errors.ndim != 2 or errors.shape[1] != 2 or errors.shape[0] < cycles or cycles < 1:
        raise WaveError(f"{cycles} cycles asked of {errors.shape[0] if errors.ndim == 2 else 0} phase errors")
    if time.shape != vctrl.shape or time.size < 2:
        raise WaveError("time and vctrl must be equal arrays of two points or more")
    edges, phase = errors[:cycles, 0], errors[:cycles, 1]
    first, last = np.minimum(edges, edges + phase) - before, np.maximum(edges, edges + phase) + after
    if first.min() < time[0] or last.max() > time[-1]:
        raise WaveError("the control voltage does not cover the cycles asked for")
    change = np.interp(last, time, vctrl) - np.interp(first, time, vctrl)
    wrong = np.sign(change) != np.sign(phase)
    return int(np.count_nonzero(wrong & (np.abs(phase) > threshold)))


def step_error(model, transistors, step, cycles):
    """Rms of model less transistors over the cycles after the step, as a share of the
    step in percent. Both are phase errors per reference cycle, the first at the step."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if model.ndim != 1 or transistors.ndim != 1:
        raise WaveError("phase errors must be sequences of numbers")
    if min(model.size, transistors.size) < cycles + 1:
        raise WaveError(f"{cycles} cycles after the step asked of {model.size} model and {transistors.size} transistor errors")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))) or step == 0:
        raise WaveError("a phase error or the step is not a finite, nonzero number")
    difference = model[1 : cycles + 1] - transistors[1 : cycles + 1]
    return float(100 * np.sqrt(np.mean(difference**2)) / abs(step))
