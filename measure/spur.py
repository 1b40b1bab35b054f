"""Reference spur from control ripple and the ring's local gain."""

import math

import numpy as np

from .waves import WaveError

POINTS_PER_CYCLE = 1000


def fref_amplitude(time, value, frequency, start, cycles):
    """Amplitude of the component at frequency over whole cycles from start, with a linear drift removed.

    The drift is the line through the window's two ends, which a periodic signal
    leaves unchanged, so the ripple itself does not leak into the trend. The ends
    should lie where the signal is smooth.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveError("the time scale does not rise")
    if int(cycles) != cycles or cycles < 1:
        raise WaveError(f"the window needs one whole cycle or more, not {cycles}")
    if not frequency > 0:
        raise WaveError(f"frequency {frequency} is not positive")
    period = 1 / frequency
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    count = int(cycles) * POINTS_PER_CYCLE
    grid = start + (np.arange(count) + 0.5) * period / POINTS_PER_CYCLE
    level = np.interp(grid, time, value)
    ends = np.interp([start, stop], time, value)
    level = level - (ends[1] - ends[0]) / (stop - start) * (grid - grid.mean())
    phasor = 2 * np.mean(level * np.exp(-2j * math.pi * frequency * grid))
    return float(abs(phasor))


def spur_dbc(gain_hz_v, amplitude_v, reference_hz):
    """Sideband of a sine control ripple on an oscillator of the given gain, narrowband FM."""
    if not (gain_hz_v > 0 and amplitude_v > 0 and reference_hz > 0):
        raise WaveError(f"gain {gain_hz_v}, ripple {amplitude_v} and reference {reference_hz} must be positive")
    return 20 * math.log10(gain_hz_v * amplitude_v / (2 * reference_hz))


def lock_points(sweep, targets, window):
    """Lock voltage and local gain of each band at each target it reaches inside the window.

    sweep is {band: [(volts, hz), ...]}. Returns ({(band, target): (volts, hz per volt)},
    [bands that reach no target]). The voltage and the gain come from the parabola through
    the three swept points nearest the lock voltage.
    """
    found, unlocked = {}, []
    for band in sorted(sweep):
        points = sorted(sweep[band])
        if len(points) < 3:
            raise WaveError(f"band {band}: {len(points)} swept points, three or more are needed")
        volts = np.array([point[0] for point in points])
        hertz = np.array([point[1] for point in points])
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
            raise WaveError(f"band {band}: a swept point is not finite")
        if np.any(np.diff(hertz) <= 0):
            raise WaveError(f"band {band}: frequency does not rise with vctrl: {hertz}")
        if volts[0] > window[0] + 1e-9 or volts[-1] < window[1] - 1e-9:
            raise WaveError(f"band {band}: the sweep does not span {window[0]} to {window[1]} V")
        reached = False
        for target in targets:
            if not hertz[0] <= target <= hertz[-1]:
                continue
            rough = float(np.interp(target, hertz, volts))
            nearest = np.sort(np.argsort(np.abs(volts - rough))[:3])
            curve = np.polyfit(volts[nearest], hertz[nearest], 2)
            roots = (np.poly1d(curve) - target).roots
            roots = [root.real for root in roots if abs(root.imag) < 1e-12 and volts[0] - 1e-9 <= root.real <= volts[-1] + 1e-9]
            if not roots:
                raise WaveError(f"band {band}: no lock voltage for {target:g} Hz")
            lock = min(roots, key=lambda root: abs(root - rough))
            if not window[0] <= lock <= window[1]:
                continue
            found[band, target] = (float(lock), float(np.polyval(np.polyder(curve), lock)))
            reached = True
        if not reached:
            unlocked.append(band)
    return found, unlocked


def worst(spurs):
    """Key and value of the highest spur in {key: dBc}."""
    if not spurs:
        raise WaveError("no spur to pick a worst from")
    for key, value in spurs.items():
        if not math.isfinite(value):
            raise WaveError(f"spur {key} is not finite")
    key = max(spurs, key=spurs.get)
    return key, spurs[key]
