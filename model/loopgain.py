"""Open-loop gain of the PLL from the model's parameters: bandwidth, phase margin and the gains behind them."""

import math

import numpy as np

REFERENCE_HZ = 50e6
LEVELS_MV = (350, 475, 600, 725, 850)
BANDS = 16
CODES = 16
RATIOS = range(16, 32)
SEARCH_HZ = (1e3, 1e9)
SEARCH_POINTS = 4000


class LoopError(ValueError):
    """Parameters or operating points from which the loop gain can't be taken."""


def value(params, name, least=0.0, strict=True):
    if name not in params:
        raise LoopError(f"no parameter {name}")
    try:
        number = float(params[name])
    except (TypeError, ValueError):
        raise LoopError(f"{name} is not a number: {params[name]!r}") from None
    if not math.isfinite(number) or number < least or (strict and number == least):
        raise LoopError(f"{name} = {params[name]!r} is out of range")
    return number


def pump_current(params, code):
    """Icp (A): the mean of the up and down currents at the trim code."""
    if code not in range(CODES):
        raise LoopError(f"pump code {code!r} is not 0 to 15")
    return (value(params, f"icp_up_{code}") + value(params, f"icp_dn_{code}")) / 2


def oscillator_gain(params, band, vctrl):
    """Kvco (Hz/V): slope of the band's table on the segment that holds vctrl.

    A breakpoint belongs to the segment above it, except the top of the table. Below and
    above the table the end segments carry on, as in the model's oscillator.
    """
    if band not in range(BANDS):
        raise LoopError(f"band {band!r} is not 0 to 15")
    volts = np.array(LEVELS_MV) / 1000
    try:
        vctrl = float(vctrl)
    except (TypeError, ValueError):
        raise LoopError(f"vctrl {vctrl!r} is not a number") from None
    if not 0 < vctrl < value(params, "vdd"):
        raise LoopError(f"vctrl {vctrl!r} lies outside the supply")
    table = np.array([value(params, f"f_{band}_{mv}") for mv in LEVELS_MV])
    if np.any(np.diff(table) <= 0):
        raise LoopError(f"band {band}: the table does not rise with vctrl")
    segment = int(np.clip(np.searchsorted(volts, vctrl, side="right") - 1, 0, volts.size - 2))
    return float((table[segment + 1] - table[segment]) / (volts[segment + 1] - volts[segment]))


def filter_impedance(params, s):
    """Z(s) of series R and C1 shunted by C2."""
    r, c1, c2 = value(params, "filter_r"), value(params, "filter_c1"), value(params, "filter_c2")
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def loop_delay(params):
    """Td (s): half a reference period for the detector's sampling, plus the detector's and divider's delays."""
    return 1 / (2 * REFERENCE_HZ) + value(params, "pfd_delay_s", strict=False) + value(params, "div_delay_s", strict=False)


def open_loop(params, band, icp_code, ratio, vctrl, freqs_hz):
    """G(j 2 pi f) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) (1 / N) H_v2i(s) exp(-s Td)."""
    if ratio not in RATIOS:
        raise LoopError(f"ratio {ratio!r} is not 16 to 31")
    freqs_hz = np.asarray(freqs_hz, float)
    if freqs_hz.size == 0 or not np.all(np.isfinite(freqs_hz)) or np.any(freqs_hz <= 0):
        raise LoopError("frequencies must be positive")
    s = 2j * np.pi * freqs_hz
    icp = pump_current(params, icp_code)
    kvco = oscillator_gain(params, band, vctrl)
    v2i = 1 / (1 + s / (2 * np.pi * value(params, "v2i_pole_hz")))
    delay = np.exp(-s * loop_delay(params))
    return icp / (2 * np.pi) * filter_impedance(params, s) * (2 * np.pi * kvco / s) / ratio * v2i * delay


def loop_figures(params, band, icp_code, ratio, vctrl):
    """Unity-gain frequency (the loop bandwidth), phase margin there, Kvco and Icp."""
    def gain_db(freq):
        return 20 * np.log10(np.abs(open_loop(params, band, icp_code, ratio, vctrl, freq)))

    grid = np.geomspace(*SEARCH_HZ, SEARCH_POINTS)
    above = gain_db(grid) > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size != 1 or not above[0]:
        raise LoopError(f"the open-loop gain crosses 0 dB {changes.size} times between {SEARCH_HZ[0]:g} and {SEARCH_HZ[1]:g} Hz")

    # bisection on log frequency
    low, high = grid[changes[0]], grid[changes[0] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if gain_db(np.array([middle]))[0] > 0:
            low = middle
        else:
            high = middle
    fc = math.sqrt(low * high)

    gain = open_loop(params, band, icp_code, ratio, vctrl, np.array([fc]))[0]
    return {
        "fc_hz": fc,
        "pm_deg": math.degrees(np.angle(-gain)),
        "kvco_hz_v": oscillator_gain(params, band, vctrl),
        "icp_a": pump_current(params, icp_code),
    }
