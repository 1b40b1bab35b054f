"""Random jitter of the locked loop, estimated from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient,
so the ring's noise comes from its impulse sensitivity function, measured with
small charge kicks, and the .noise densities of its devices at bias points over
the cycle. This module takes those numbers from the bench runs and runs nothing
itself. The figures are estimates and are never the jitter of a transient run.
"""

import math
from pathlib import Path

import numpy as np

from model import loopgain

REFERENCE_HZ = 50e6
BAND_HZ = (10e3, 25e6)
PLOT_HZ = (1e3, 100e6)
POINTS_PER_DECADE = 100
SOURCES = ("ring", "bias", "pump", "filter")
ISF_ORDER = 6
BUNCHING = 30.0
RESPONSE_PERIODS = 3
TREND_DEGREE = 4
RING_NODES = 6
LARGEST_KICK = 0.01
LINEARITY_SIGMAS = 4.0
LINEARITY_FLOOR = 0.03
LINEARITY_SPREAD = 0.5
LINEARITY_RESIDUAL = 6.0
FREQUENCY_WINDOW = 0.1


class NoiseError(ValueError):
    """Inputs from which no noise figure can be taken."""


def _array(values, name):
    try:
        array = np.asarray(values, float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} must be a non-empty row of finite numbers")
    return array


def offsets(span, points_per_decade=POINTS_PER_DECADE):
    low, high = span
    return np.geomspace(low, high, max(2, int(round(math.log10(high / low) * points_per_decade)) + 1))


# integration

def rms_jitter(freqs, ssb, f0, band=BAND_HZ):
    """sigma_t (s) from single-sideband phase noise L (linear, 1/Hz): sqrt(2 integral L df) / (2 pi f0)."""
    freqs, ssb = _array(freqs, "offsets"), _array(ssb, "phase noise")
    if freqs.size != ssb.size or freqs.size < 2:
        raise NoiseError("offsets and phase noise must be equal rows of two points or more")
    if np.any(np.diff(freqs) <= 0) or np.any(ssb < 0):
        raise NoiseError("offsets must rise and phase noise must not be negative")
    if freqs[0] > band[0] * (1 + 1e-9) or freqs[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"offsets {freqs[0]:g} to {freqs[-1]:g} Hz do not cover {band[0]:g} to {band[1]:g} Hz")
    if not f0 > 0:
        raise NoiseError(f"carrier {f0!r} Hz")
    grid = offsets(band, 2000)
    floor = np.maximum(ssb, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(floor)))
    integral = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))
    return math.sqrt(2 * integral) / (2 * math.pi * f0)


def to_dbc(ssb):
    return 10 * np.log10(np.maximum(ssb, 1e-300))


# impulse sensitivity

def kick_shifts(rising, kicks, response=RESPONSE_PERIODS, degree=TREND_DEGREE):
    """Phase in the cycle (after a rising crossing) and phase shift (rad) that each kick leaves.

    The periods that hold a kick and its response are left out; a polynomial
    through the other periods gives the slow drift of the free-running ring, and
    a kick's time shift is the excess of its periods over that drift.
    """
    rising, kicks = _array(rising, "crossings"), _array(kicks, "kick times")
    if rising.size < 3 or np.any(np.diff(rising) <= 0):
        raise NoiseError("crossing times must rise, three or more")
    periods, starts = np.diff(rising), rising[:-1]
    held = np.searchsorted(rising, kicks, side="right") - 1
    if np.any(held < 1) or np.any(held + response > periods.size):
        raise NoiseError("a kick lies outside the crossings, or its response runs past them")
    dirty = np.zeros(periods.size, bool)
    dirty[: held.min() - 1] = True
    for index in held:
        dirty[index:index + response] = True
    clean = ~dirty
    if np.count_nonzero(clean) < degree + 3:
        raise NoiseError("too few clean periods between the kicks for the drift")
    scale = (starts - starts.mean()) / np.ptp(starts)
    trend = np.polyval(np.polyfit(scale[clean], periods[clean], degree), scale)
    phases, shifts = [], []
    for kick, index in zip(kicks, held):
        excess = float(np.sum(periods[index:index + response] - trend[index:index + response]))
        phases.append((kick - rising[index]) / trend[index])
        shifts.append(-2 * math.pi * excess / trend[index])
    return np.array(phases), np.array(shifts)


def isf_fit(phases, shifts, charge, qmax, order=ISF_ORDER):
    """Fourier fit of Gamma(x) = shift qmax / charge; returns coefficients, Gamma_rms and Gamma_dc.

    Coefficients are [c0, a1, b1, a2, b2, ...] with Gamma = c0 + sum a_n cos 2 pi n x + b_n sin 2 pi n x.
    """
    phases, shifts = _array(phases, "kick phases"), _array(shifts, "phase shifts")
    if phases.size != shifts.size:
        raise NoiseError("kick phases and phase shifts differ in length")
    if not (charge > 0 and qmax > 0):
        raise NoiseError("charge and qmax must be positive")
    if phases.size < 2 * order + 3:
        raise NoiseError(f"{phases.size} kicks are too few for a fit of order {order}")
    wrapped = np.mod(phases, 1.0)
    ordered = np.sort(wrapped)
    if np.max(np.diff(np.append(ordered, ordered[0] + 1))) > 2.0 / (2 * order + 1):
        raise NoiseError("the kicks leave a gap in the cycle")
    if np.linalg.cond(_fourier(wrapped, order)) > BUNCHING:
        raise NoiseError(f"the kicks bunch at too few phases for a fit of order {order}")
    gamma = shifts * qmax / charge
    coefficients = np.linalg.lstsq(_fourier(wrapped, order), gamma, rcond=None)[0]
    dc = float(coefficients[0])
    rms = math.sqrt(dc ** 2 + float(np.sum(coefficients[1:] ** 2)) / 2)
    return {"coefficients": coefficients, "gamma_rms": rms, "gamma_dc": dc}


def _fourier(phases, order):
    columns = [np.ones_like(phases)]
    for n in range(1, order + 1):
        columns += [np.cos(2 * math.pi * n * phases), np.sin(2 * math.pi * n * phases)]
    return np.column_stack(columns)


def isf_value(coefficients, phases):
    coefficients = np.asarray(coefficients, float)
    return _fourier(np.mod(np.asarray(phases, float), 1.0), (coefficients.size - 1) // 2) @ coefficients


def kick_linearity(single, double, charge, qmax, order=ISF_ORDER):
    """Slope of the double kicks' Gamma against twice the single kicks' fit, its standard error and the residual ratio.

    single and double are (phases, shifts). The single kicks' scatter about
    their fit, sigma in Gamma units, is mostly the part of Gamma's sharp peaks
    that the series leaves out, so it grows with the charge. Twice the fit then
    misses a double kick by about 2 sigma, and the fit's own error at the
    double's phase adds 4 sigma^2 h (h its leverage).
    The slope must lie within LINEARITY_SIGMAS standard errors of 1 (or within
    LINEARITY_FLOOR where that is wider), and the
    mean squared deviation over its expected variance under LINEARITY_RESIDUAL.
    A second-order phase response turns up in the residual even where it
    leaves the slope alone.
    """
    fit = isf_fit(*single, charge, qmax, order)
    phases, shifts = _array(single[0], "kick phases"), _array(single[1], "phase shifts")
    double_phases, double_shifts = _array(double[0], "double kick phases"), _array(double[1], "double kick shifts")
    if double_phases.size != double_shifts.size or double_phases.size < 4:
        raise NoiseError("four or more double kicks, each with a phase and a shift, are needed")
    design = _fourier(np.mod(phases, 1.0), order)
    residual = shifts * qmax / charge - design @ fit["coefficients"]
    freedom = phases.size - design.shape[1]
    sigma = math.sqrt(float(np.sum(residual ** 2)) / freedom)
    inverse = np.linalg.pinv(design.T @ design)
    rows = _fourier(np.mod(double_phases, 1.0), order)
    leverage = np.einsum("ij,jk,ik->i", rows, inverse, rows)
    expected = 2 * rows @ fit["coefficients"]
    measured = double_shifts * qmax / charge
    weight = float(np.sum(expected ** 2))
    if not weight > 0 or not sigma > 0:
        raise NoiseError("the double kicks or the single kicks' scatter are zero, so linearity cannot be checked")
    variance = 4 * sigma ** 2 * (1 + leverage)
    slope = float(np.sum(measured * expected) / weight)
    error = math.sqrt(float(np.sum(expected ** 2 * variance))) / weight
    residual_ratio = float(np.mean((measured - expected) ** 2 / variance))
    return {"slope": slope, "slope_error": error, "residual_ratio": residual_ratio, "sigma": sigma}


def check_linearity(linearity):
    slope, error, ratio = linearity["slope"], linearity["slope_error"], linearity["residual_ratio"]
    if LINEARITY_SIGMAS * error > LINEARITY_SPREAD:
        raise NoiseError(f"the kicks scatter too much to check linearity: slope error {error:.3f}")
    window = max(LINEARITY_FLOOR, LINEARITY_SIGMAS * error)
    if abs(slope - 1) > window:
        raise NoiseError(f"double kicks shift the phase {slope:.3f} times twice a single kick's, outside 1 +- {window:.3f},"
                         " so the kicks are not small")
    if ratio > LINEARITY_RESIDUAL:
        raise NoiseError(f"double kicks deviate from twice the single kicks' Gamma by {math.sqrt(ratio):.1f} times their scatter,"
                         " so the kicks are not small")


# spectra

def split_spectrum(freqs, density, fit_below):
    """White level A and flicker coefficient K of density ~ A + K / f, fitted below fit_below with relative error."""
    freqs, density = _array(freqs, "frequencies"), _array(density, "density")
    if freqs.size != density.size or np.any(density < 0):
        raise NoiseError("a noise density is negative, or frequencies and densities differ in length")
    used = (freqs <= fit_below) & (density > 0)
    if np.count_nonzero(used) < 3:
        raise NoiseError(f"fewer than three densities below {fit_below:g} Hz")
    rows = np.column_stack([1 / density[used], 1 / (freqs[used] * density[used])])
    white, flicker = np.linalg.lstsq(rows, np.ones(np.count_nonzero(used)), rcond=None)[0]
    return max(float(white), 0.0), max(float(flicker), 0.0)


def density_at(freqs, density, at):
    freqs, density = _array(freqs, "frequencies"), _array(density, "density")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    at = np.asarray(at, float)
    if np.any(at < freqs[0] * (1 - 1e-9)) or np.any(at > freqs[-1] * (1 + 1e-9)):
        raise NoiseError(f"density asked for outside {freqs[0]:g} to {freqs[-1]:g} Hz")
    return np.exp(np.interp(np.log(at), np.log(freqs), np.log(np.maximum(density, 1e-300))))


def ring_phase_noise(freqs, groups, qmax, bias_phases, nodes=RING_NODES):
    """Free-running SSB phase noise of the ring from ISFs and the node noise at bias points over the cycle.

    Each group is (ISF coefficients, white densities, flicker coefficients),
    with the short-circuit current densities into the node at each bias point
    (A^2/Hz and A^2) of the sources that the ISF belongs to. A source's noise is
    taken as modulated by its bias point, the flicker of a group as one source,
    and the six ring nodes as alike and uncorrelated:
    white L = nodes mean(Gamma^2 i_w^2) / (8 pi^2 qmax^2 df^2),
    flicker L = nodes mean(Gamma sqrt(K))^2 / (8 pi^2 qmax^2 df^3).
    """
    freqs, phases = _array(freqs, "offsets"), _array(bias_phases, "bias phases")
    if not groups or not qmax > 0:
        raise NoiseError("no noise groups, or qmax not positive")
    white_sum, flicker_sum = 0.0, 0.0
    for coefficients, white, flicker in groups:
        white, flicker = _array(white, "white densities"), _array(flicker, "flicker coefficients")
        gamma = isf_value(coefficients, phases)
        if not (gamma.size == white.size == flicker.size):
            raise NoiseError("bias phases and densities differ in length")
        if np.any(white < 0) or np.any(flicker < 0):
            raise NoiseError("a negative density")
        white_sum += np.mean(gamma ** 2 * white)
        flicker_sum += np.mean(gamma * np.sqrt(flicker)) ** 2
    return nodes / (8 * math.pi ** 2 * qmax ** 2 * freqs ** 2) * (white_sum + flicker_sum / freqs)


# loop shaping

def shaping(gain, ratio):
    """|1 / (1 + G)|^2 for the oscillator's noise and |N G / (1 + G)|^2 for noise at the detector."""
    gain = np.asarray(gain, complex)
    if gain.size == 0 or not np.all(np.isfinite(gain)):
        raise NoiseError("the open-loop gain is missing or not finite")
    if not ratio > 0:
        raise NoiseError(f"ratio {ratio!r}")
    closed = 1 / (1 + gain)
    return np.abs(closed) ** 2, np.abs(ratio * gain * closed) ** 2


def largest_source(jitter):
    if not jitter:
        raise NoiseError("no sources")
    for name, value in jitter.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise NoiseError(f"source {name}: {value!r} is not a jitter")
    return max(jitter, key=jitter.get)


# files

def read_params(path):
    params = {}
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, equals, value = text.partition("=")
        try:
            params[name.strip()] = float(value)
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a 'name = value' line") from None
        if not equals or not name.strip():
            raise NoiseError(f"{path}:{number}: not a 'name = value' line")
    return params


def write_phase_noise(path, freqs, ssb, note):
    names = list(ssb)
    lines = [f"# closed-loop single-sideband phase noise by source (dBc/Hz), an estimate from simulated sensitivities"
             f" and device noise, written by model/noise.py; {note}",
             "offset_hz " + " ".join(names)]
    for index, freq in enumerate(freqs):
        lines.append(f"{freq:.6e} " + " ".join(f"{to_dbc(ssb[name][index]):.3f}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def read_phase_noise(path):
    """Offsets and {source: dBc/Hz} from a phase_noise.txt."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) < 3 or rows[0][0] != "offset_hz":
        raise NoiseError(f"{path}: no header and rows of phase noise")
    names = rows[0]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: rows do not match the header")
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names[1:], start=1)}


# budget

def check_frequency(f0, target, band, vctrl):
    if not abs(f0 / target - 1) <= FREQUENCY_WINDOW:
        raise NoiseError(f"the ring runs at {f0 / 1e6:.1f} MHz at band {band}, vctrl {vctrl:.4f} V,"
                         f" more than {FREQUENCY_WINDOW:.0%} from the lock frequency {target / 1e6:g} MHz")


def noise_budget(params, band, icp_code, ratio, vctrl, kick, nodes, tail, pump, open_loop=None):
    """Rms jitter (ps) over BAND_HZ in lock by source and in all, the figures behind it, and the
    closed-loop phase noise by source on PLOT_HZ, from measured sensitivities and densities.

    kick holds the kick runs (each with its rising crossings and its kick times by kind),
    the kick charge (C), the ring's frequency f0 (Hz), the kicked node's swing (V) and the
    bias phases. nodes holds, at each bias phase, the short-circuit noise into the kicked
    node and the pair device's part of it (A^2/Hz over freqs), and the node capacitance (F).
    tail holds the summed tail current's density (A^2/Hz over freqs), its current (A), its
    slope with vctrl (A/V) and each device's share. pump holds the pump's and the filter's
    output current densities (A^2/Hz over freqs).
    """
    if open_loop is None:
        open_loop = loopgain.open_loop
    target = ratio * REFERENCE_HZ
    try:
        icp = loopgain.pump_current(params, icp_code)
        kvco = loopgain.oscillator_gain(params, band, vctrl)
        duty = loopgain.value(params, "pfd_reset_s") * REFERENCE_HZ
    except loopgain.LoopError as error:
        raise NoiseError(str(error)) from None

    # ring sensitivity
    f0 = kick["f0"]
    check_frequency(f0, target, band, vctrl)
    capacitance = _array(nodes["capacitance"], "node capacitance")
    if np.any(capacitance <= 0) or not kick["swing"] > 0:
        raise NoiseError("the node capacitance and the swing must be positive")
    qmax = float(np.mean(capacitance)) * kick["swing"]
    if kick["charge"] > LARGEST_KICK * qmax:
        raise NoiseError(f"kick of {kick['charge']:.3g} C is over {LARGEST_KICK:.0%} of qmax {qmax:.3g} C")
    measured = {}
    for run in kick["runs"]:
        kinds = list(run["times"])
        phases, shifts = kick_shifts(run["rising"], np.concatenate([run["times"][kind] for kind in kinds]))
        split = np.cumsum([run["times"][kind].size for kind in kinds])[:-1]
        measured |= dict(zip(kinds, zip(np.split(phases, split), np.split(shifts, split))))
    missing = {"node", "pair", "double"} - set(measured)
    if missing:
        raise NoiseError(f"the kick runs hold no {', '.join(sorted(missing))} kicks")
    isf = {kind: isf_fit(*measured[kind], kick["charge"], qmax) for kind in ("node", "pair")}
    linearity = kick_linearity(measured["node"], measured["double"], kick["charge"], qmax)
    check_linearity(linearity)

    # the pair's own noise goes with the pair's ISF, the rest with the node's
    spectra, pair = np.asarray(nodes["spectra"], float), np.asarray(nodes["pair"], float)
    if spectra.ndim != 2 or spectra.shape != pair.shape or spectra.shape[0] != capacitance.size:
        raise NoiseError("node spectra, the pair's part and the capacitances differ in shape")
    rest = np.maximum(spectra - pair, 0.0)
    groups = []
    for kind, parts in (("node", rest), ("pair", pair)):
        white = np.array([density_at(nodes["freqs"], spectrum, f0)[()] for spectrum in parts])
        flicker = np.array([split_spectrum(nodes["freqs"], spectrum, f0 / 10)[1] for spectrum in parts])
        groups.append((isf[kind]["coefficients"], white, flicker))

    # tail, pump and filter
    if not tail["slope"] > 0:
        raise NoiseError(f"tail current slope {tail['slope']!r} A/V")
    pump_white, pump_flicker = split_spectrum(pump["freqs"], pump["pump"], 1e8)
    hz_per_amp = kvco / tail["slope"]

    def closed_loop(freqs):
        vco_shape, input_shape = shaping(open_loop(params, band, icp_code, ratio, vctrl, freqs), ratio)
        to_phase = (2 * math.pi / icp) ** 2 / 2
        ring = ring_phase_noise(freqs, groups, qmax, kick["bias_phases"])
        bias = hz_per_amp ** 2 * density_at(tail["freqs"], tail["density"], freqs) / (2 * freqs ** 2)
        pumped = (duty * pump_white + duty ** 2 * pump_flicker / freqs) * to_phase
        filtered = density_at(pump["freqs"], pump["filter"], freqs) * to_phase
        sources = {"ring": ring * vco_shape, "bias": bias * vco_shape, "pump": pumped * input_shape, "filter": filtered * input_shape}
        sources["total"] = sum(sources[name] for name in SOURCES)
        return sources

    grid = offsets(BAND_HZ)
    sources = closed_loop(grid)
    jitter = {f"{name}_ps": rms_jitter(grid, sources[name], f0) * 1e12 for name in SOURCES}
    budget = {"rj_ps": rms_jitter(grid, sources["total"], f0) * 1e12} | jitter
    plot = offsets(PLOT_HZ, 20)

    summary = {
        "f0_hz": f0, "f0_offset": f0 / target - 1, "gamma_rms": isf["node"]["gamma_rms"], "gamma_dc": isf["node"]["gamma_dc"],
        "pair_gamma_rms": isf["pair"]["gamma_rms"], "pair_gamma_dc": isf["pair"]["gamma_dc"], "qmax_c": qmax,
        "node_capacitance_f": float(np.mean(capacitance)), "swing_v": kick["swing"],
        "kick_charge_c": kick["charge"], "kick_linearity": linearity["slope"], "kick_linearity_error": linearity["slope_error"],
        "kick_residual_ratio": linearity["residual_ratio"], "kick_scatter_gamma": linearity["sigma"],
        "node_white_a2_hz_mean": float(np.mean(groups[0][1])), "node_flicker_a2_mean": float(np.mean(groups[0][2])),
        "pair_white_a2_hz_mean": float(np.mean(groups[1][1])), "pair_flicker_a2_mean": float(np.mean(groups[1][2])),
        "tail_current_a": tail["current"], "tail_slope_a_v": tail["slope"], "kvco_hz_v": kvco, "hz_per_amp": hz_per_amp,
        "icp_a": icp, "pump_duty": duty, "pump_white_a2_hz": pump_white, "pump_flicker_a2": pump_flicker,
        "largest_source": largest_source(jitter).removesuffix("_ps"),
        "tail_devices": ", ".join(f"{name} {share:.0%}" for name, share in list(tail["devices"].items())[:6]),
    } | budget
    return budget, summary, (plot, closed_loop(plot))


def write_budget(path, summary):
    Path(path).write_text(
        "# noise budget, an estimate from simulated sensitivities and device noise, written by model/noise.py\n"
        + "".join(f"{name} = {value:.6g}\n" if not isinstance(value, str) else f"{name} = {value}\n" for name, value in summary.items()))
