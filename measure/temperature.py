"""Band held over temperature: the band chosen at one temperature, and where it locks at the other."""

import math

import numpy as np

from .waves import WaveError


def _checked(points):
    points = sorted(points)
    if len(points) < 3:
        raise WaveError(f"{len(points)} swept points, three or more are needed")
    volts = np.array([point[0] for point in points], float)
    hertz = np.array([point[1] for point in points], float)
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
        raise WaveError("a swept point is not finite")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise WaveError(f"frequency does not rise with vctrl: {points}")
    return volts, hertz


def _parabola(volts, hertz, near):
    nearest = np.sort(np.argsort(np.abs(volts - near))[:3])
    return np.polyfit(volts[nearest], hertz[nearest], 2)


def frequency_at(points, volts):
    """Frequency at a control voltage inside the swept span, from the parabola through the three nearest points."""
    swept, hertz = _checked(points)
    if not swept[0] - 1e-9 <= volts <= swept[-1] + 1e-9:
        raise WaveError(f"{volts} V lies outside the sweep")
    return float(np.polyval(_parabola(swept, hertz, volts), volts))


def chosen_band(sweep, volts, target):
    """Band whose frequency at the preset voltage is nearest the target; the slower band on a tie."""
    if not sweep:
        raise WaveError("no band swept")
    distance = {band: abs(frequency_at(points, volts) - target) for band, points in sweep.items()}
    return min(sorted(distance, reverse=True), key=distance.get)


def lock_voltage(points, target):
    """Control voltage at which the band runs at the target.

    Outside the swept span the end's local slope is carried on in a straight line, so
    that a band that misses the target still gives a distance.
    """
    volts, hertz = _checked(points)
    for end in (0, -1):
        if (target - hertz[end]) * (1 if end else -1) > 0:
            curve = _parabola(volts, hertz, volts[end])
            slope = np.polyval(np.polyder(curve), volts[end])
            if slope <= 0:
                raise WaveError(f"the band's slope at {volts[end]} V is not positive")
            return float(volts[end] + (target - hertz[end]) / slope)
    rough = float(np.interp(target, hertz, volts))
    curve = _parabola(volts, hertz, rough)
    roots = [root.real for root in (np.poly1d(curve) - target).roots if abs(root.imag) < 1e-9 * max(1.0, abs(root.real))]
    if not roots:
        raise WaveError(f"no control voltage gives {target:g} Hz")
    return float(min(roots, key=lambda root: abs(root - rough)))


def margin_mv(volts, window):
    """Distance to the nearer edge of the window in mV, negative outside it."""
    if not math.isfinite(volts):
        raise WaveError(f"lock voltage {volts} is not finite")
    return 1e3 * min(volts - window[0], window[1] - volts)
