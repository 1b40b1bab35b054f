import math
from pathlib import Path

import numpy as np
import pytest

from model import loopgain
from model.noise import (NoiseError, check_frequency, check_linearity, isf_fit, isf_value, kick_linearity, kick_shifts,
                         largest_source, noise_budget, offsets, read_params, read_phase_noise, ring_phase_noise, rms_jitter,
                         shaping, split_spectrum, write_budget, write_phase_noise)

CASES = Path(__file__).resolve().parent / "cases"


# integration

def test_flat_phase_noise_gives_its_known_jitter():
    freqs = offsets((1e3, 1e8))
    flat = np.full(freqs.size, 1e-10)
    expected = math.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert expected == pytest.approx(11.25e-12, rel=1e-3)
    assert rms_jitter(freqs, flat, 1e9) == pytest.approx(expected, rel=0.01)


def test_jitter_scales_with_the_carrier_and_the_square_root_of_the_noise():
    freqs = offsets((1e3, 1e8))
    flat = np.full(freqs.size, 1e-10)
    assert rms_jitter(freqs, flat, 0.5e9) == pytest.approx(2 * rms_jitter(freqs, flat, 1e9), rel=1e-6)
    assert rms_jitter(freqs, 4 * flat, 1e9) == pytest.approx(2 * rms_jitter(freqs, flat, 1e9), rel=1e-6)


def test_falling_phase_noise_is_integrated_between_the_points():
    freqs = np.geomspace(1e3, 1e8, 11)
    level = 1e-2 / freqs ** 2
    expected = math.sqrt(2 * 1e-2 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 1e9)
    assert rms_jitter(freqs, level, 1e9) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("freqs, ssb", [
    (np.geomspace(2e4, 1e8, 50), np.full(50, 1e-10)),
    (np.geomspace(1e3, 1e7, 50), np.full(50, 1e-10)),
    (np.geomspace(1e3, 1e8, 50), np.r_[np.full(49, 1e-10), np.nan]),
    (np.geomspace(1e3, 1e8, 50), np.r_[np.full(49, 1e-10), -1e-10]),
    (np.geomspace(1e3, 1e8, 50), np.full(49, 1e-10)),
    ("garbled", np.full(50, 1e-10)),
])
def test_jitter_refuses_bad_inputs(freqs, ssb):
    with pytest.raises(NoiseError):
        rms_jitter(freqs, ssb, 1e9)


# impulse sensitivity

def synthetic_crossings(kicks, shifts, period=1e-9, cycles=200, drift=2e-4, relaxation=0.1):
    """Rising crossings of a ring whose period drifts slowly, each kick moving every later crossing.

    A share of each kick's time shift lands one period late, as the amplitude settles.
    """
    steps = period * (1 + drift * (np.arange(cycles) / cycles) ** 2)
    rising = np.concatenate([[0.0], np.cumsum(steps)])
    moved = rising.copy()
    for kick, shift in zip(kicks, shifts):
        later = np.searchsorted(rising, kick, side="right")
        delay = -shift * period / (2 * math.pi)
        moved[later:] += (1 - relaxation) * delay
        moved[later + 1:] += relaxation * delay
    return moved


def test_kick_shifts_recover_phase_and_shift_through_drift():
    kicks = 10e-9 + np.arange(30) * (5 + 1 / 30) * 1e-9 + 5e-12
    truth = 1e-3 * np.cos(2 * math.pi * np.arange(30) / 30) + 0.5e-3
    rising = synthetic_crossings(kicks, truth)
    phases, shifts = kick_shifts(rising, kicks)
    assert shifts == pytest.approx(truth, abs=2e-5)
    assert np.mod(phases, 1) == pytest.approx(np.mod(0.005 + np.arange(30) / 30, 1), abs=1e-2)


def test_kick_shift_sign_follows_the_delay():
    kicks = 10e-9 + np.arange(20) * 5e-9 + 0.3e-9
    delayed = synthetic_crossings(kicks, np.full(20, -2e-3))
    _, shifts = kick_shifts(delayed, kicks)
    assert np.all(shifts < 0)


def test_kick_past_the_crossings_fails():
    rising = np.arange(100) * 1e-9
    with pytest.raises(NoiseError):
        kick_shifts(rising, [98.5e-9])
    with pytest.raises(NoiseError):
        kick_shifts(rising, [0.5e-9])


def known_isf(phases):
    return 0.1 + 0.5 * np.cos(2 * math.pi * phases) + 0.2 * np.sin(4 * math.pi * phases)


def test_isf_fit_of_a_known_gamma():
    phases = (np.arange(30) + 0.3 * np.sin(np.arange(30))) / 30
    charge, qmax = 0.1e-15, 60e-15
    shifts = known_isf(phases) * charge / qmax
    fit = isf_fit(phases + 3, shifts, charge, qmax)
    assert fit["gamma_dc"] == pytest.approx(0.1, rel=1e-3)
    assert fit["gamma_rms"] == pytest.approx(math.sqrt(0.01 + 0.25 / 2 + 0.04 / 2), rel=1e-3)
    assert isf_value(fit["coefficients"], [0.0, 0.25]) == pytest.approx(known_isf(np.array([0.0, 0.25])), abs=1e-6)


def test_isf_fit_keeps_the_sign_of_the_mean():
    phases = np.arange(30) / 30
    fit = isf_fit(phases, -known_isf(phases) * 1e-3, 1e-3, 1.0)
    assert fit["gamma_dc"] == pytest.approx(-0.1, rel=1e-3)


@pytest.mark.parametrize("phases, shifts", [
    (np.arange(10) / 10, np.ones(10)),
    (np.arange(30) / 60, np.ones(30)),
    (np.arange(30) / 30, np.r_[np.ones(29), np.nan]),
    (np.arange(30) / 30, np.ones(29)),
    (np.repeat(np.arange(10) / 10, 3), np.ones(30)),
])
def test_isf_fit_refuses_bad_kicks(phases, shifts):
    with pytest.raises(NoiseError):
        isf_fit(phases, shifts, 1e-16, 1e-14)


# lock frequency

def test_a_ring_far_from_the_lock_frequency_fails():
    check_frequency(0.95e9, 1e9, 4, 0.5)
    check_frequency(1.05e9, 1e9, 4, 0.5)
    with pytest.raises(NoiseError, match="band 4"):
        check_frequency(0.85e9, 1e9, 4, 0.5)
    with pytest.raises(NoiseError, match="band 4"):
        check_frequency(1.15e9, 1e9, 4, 0.5)
    with pytest.raises(NoiseError):
        check_frequency(float("nan"), 1e9, 4, 0.5)


# kick linearity

def second_order(phases):
    return -known_isf(phases) + 0.5 * np.cos(4 * math.pi * phases)


def kicked_ring(kicks, response, cycles=400):
    """Crossings of a drifting ring kicked in turn, each kick moving every crossing after the next by response(phase).

    Leaving the next crossing alone keeps a large kick just before a crossing
    from moving that crossing ahead of the kick.
    """
    rising = synthetic_crossings([], [], cycles=cycles)
    period = np.mean(np.diff(rising))
    for index, kick in enumerate(kicks):
        held = np.searchsorted(rising, kick, side="right") - 1
        phase = (kick - rising[held]) / (rising[held + 1] - rising[held])
        rising[held + 2:] -= response(phase, index) * period / (2 * math.pi)
    return rising


def walk(count, offset, slots, period=1e-9):
    """Kick times five periods apart from 12 ns, stepping 1.5 / count of a cycle from offset, 5 ps into the kick's rise."""
    return 12e-9 + period * (5 * np.asarray(slots) + np.mod(1.5 / count * np.arange(count) + offset, 1.0)) + 5e-12


def kick_experiment(scale, scatter=1e-4, seed=1, bend=second_order):
    """Single and double kicks of scale times 0.1 fC into a ring of qmax 60 fC, through kick_shifts.

    A kick of charge fraction u shifts the phase by Gamma(x) u + bend(x) u^2,
    and every measured shift carries the same absolute scatter (rad).
    """
    charge, qmax = scale * 0.1e-15, 60e-15
    times = {"node": walk(30, 0.0, 2 * np.arange(30)), "double": walk(12, 0.25, 60 + np.arange(12))}
    kicks = np.concatenate([times["node"], times["double"]])
    order = np.argsort(kicks)
    size = np.r_[np.full(times["node"].size, charge), np.full(times["double"].size, 2 * charge)][order] / qmax
    noise = np.random.default_rng(seed).normal(0.0, scatter, kicks.size)
    rising = kicked_ring(kicks[order], lambda phase, index: known_isf(phase) * size[index] + bend(phase) * size[index] ** 2 + noise[index])
    phases, shifts = kick_shifts(rising, kicks)
    single = slice(0, times["node"].size)
    double = slice(times["node"].size, None)
    return kick_linearity((phases[single], shifts[single]), (phases[double], shifts[double]), charge, qmax)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_small_kicks_pass_the_linearity_check(seed):
    linearity = kick_experiment(1, seed=seed)
    assert linearity["sigma"] == pytest.approx(1e-4 * 600, rel=0.5)
    assert abs(linearity["slope"] - 1) < 0.15
    check_linearity(linearity)


def test_a_kick_of_twenty_times_the_charge_fails_the_linearity_check():
    linearity = kick_experiment(20)
    assert linearity["residual_ratio"] > 20
    with pytest.raises(NoiseError, match="not small"):
        check_linearity(linearity)


def test_a_linear_ring_passes_with_a_large_kick():
    linearity = kick_experiment(20, bend=lambda phases: 0 * phases)
    assert linearity["slope"] == pytest.approx(1, abs=0.01)
    check_linearity(linearity)


def test_a_compressing_kick_fails_on_its_slope():
    linearity = kick_experiment(20, bend=lambda phases: -known_isf(phases))
    assert linearity["slope"] < 1 - 4 * linearity["slope_error"]
    with pytest.raises(NoiseError, match="not small"):
        check_linearity(linearity)


def test_kicks_lost_in_their_scatter_fail_the_linearity_check():
    with pytest.raises(NoiseError, match="scatter"):
        check_linearity(kick_experiment(1, scatter=2e-3))


@pytest.mark.parametrize("slope, error, passes", [
    (1.025, 0.001, True), (0.975, 0.001, True), (1.035, 0.001, False), (0.965, 0.001, False),
    (1.15, 0.04, True), (0.85, 0.04, True), (1.17, 0.04, False), (0.83, 0.04, False),
])
def test_linearity_window_is_four_errors_or_three_percent(slope, error, passes):
    linearity = {"slope": slope, "slope_error": error, "residual_ratio": 1.0, "sigma": 0.05}
    if passes:
        check_linearity(linearity)
    else:
        with pytest.raises(NoiseError, match="not small"):
            check_linearity(linearity)


def test_linearity_residual_over_six_fails():
    check_linearity({"slope": 1.0, "slope_error": 0.01, "residual_ratio": 5.5, "sigma": 0.05})
    with pytest.raises(NoiseError, match="not small"):
        check_linearity({"slope": 1.0, "slope_error": 0.01, "residual_ratio": 6.5, "sigma": 0.05})


def test_linearity_needs_double_kicks():
    phases = np.arange(30) / 30
    single = (phases, known_isf(phases) * 1e-3)
    with pytest.raises(NoiseError):
        kick_linearity(single, (phases[:3], 2 * known_isf(phases[:3]) * 1e-3), 1e-3, 1.0)
    with pytest.raises(NoiseError):
        kick_linearity(single, (phases[:6], np.r_[np.ones(5), np.nan]), 1e-3, 1.0)


# ring phase noise

def flat_isf(level):
    return np.r_[level, np.zeros(12)]


def test_white_node_noise_by_the_isf_formula():
    freqs = np.array([1e5, 1e6])
    phases = np.arange(16) / 16
    white = np.full(16, 1e-22)
    ssb = ring_phase_noise(freqs, [(flat_isf(0.4), white, np.zeros(16))], 50e-15, phases)
    expected = 6 * 0.4 ** 2 * 1e-22 / (8 * math.pi ** 2 * (50e-15) ** 2 * freqs ** 2)
    assert ssb == pytest.approx(expected, rel=1e-9)


def test_flicker_node_noise_rises_as_the_cube():
    freqs = np.array([1e5, 1e6])
    phases = np.arange(16) / 16
    ssb = ring_phase_noise(freqs, [(flat_isf(0.2), np.zeros(16), np.full(16, 1e-15))], 50e-15, phases)
    expected = 6 * 0.2 ** 2 * 1e-15 / (8 * math.pi ** 2 * (50e-15) ** 2 * freqs ** 3)
    assert ssb == pytest.approx(expected, rel=1e-9)


def test_node_noise_counts_only_where_the_isf_is():
    phases = np.arange(16) / 16
    coefficients = np.r_[0.5, 0.5, np.zeros(11)]
    near_peak = np.cos(2 * math.pi * phases) > 0
    loud_at_peak = np.where(near_peak, 1e-22, 0.0)
    quiet_at_peak = np.where(near_peak, 0.0, 1e-22)
    assert ring_phase_noise([1e6], [(coefficients, loud_at_peak, np.zeros(16))], 50e-15, phases) > \
        3 * ring_phase_noise([1e6], [(coefficients, quiet_at_peak, np.zeros(16))], 50e-15, phases)


def test_noise_groups_add_in_power():
    freqs = np.array([1e6])
    phases = np.arange(16) / 16
    node = (flat_isf(0.4), np.full(16, 1e-22), np.full(16, 1e-15))
    pair = (flat_isf(0.6), np.full(16, 2e-22), np.full(16, 3e-15))
    both = ring_phase_noise(freqs, [node, pair], 50e-15, phases)
    assert both == pytest.approx(ring_phase_noise(freqs, [node], 50e-15, phases) + ring_phase_noise(freqs, [pair], 50e-15, phases))


def test_ring_phase_noise_refuses_bad_groups():
    phases = np.arange(16) / 16
    with pytest.raises(NoiseError):
        ring_phase_noise([1e6], [], 50e-15, phases)
    with pytest.raises(NoiseError):
        ring_phase_noise([1e6], [(flat_isf(0.4), np.full(15, 1e-22), np.zeros(15))], 50e-15, phases)
    with pytest.raises(NoiseError):
        ring_phase_noise([1e6], [(flat_isf(0.4), np.full(16, -1e-22), np.zeros(16))], 50e-15, phases)


def test_spectrum_split_of_a_known_density():
    freqs = np.geomspace(1e3, 1e10, 29)
    white, flicker = split_spectrum(freqs, 2e-23 + 3e-16 / freqs, 1e8)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-16, rel=1e-6)


# loop shaping

def test_shaping_at_very_low_and_very_high_offset():
    freqs = np.array([1.0, 1e10])
    gain = (2e6 / freqs) ** 2 * np.exp(-1j * 0.1)
    oscillator, detector = shaping(gain, 20)
    assert oscillator[0] < 1e-20
    assert oscillator[1] == pytest.approx(1.0, rel=1e-6)
    assert detector[0] == pytest.approx(400.0, rel=1e-6)
    assert detector[1] < 1e-10


def test_shaping_refuses_a_missing_gain():
    with pytest.raises(NoiseError):
        shaping([], 20)
    with pytest.raises(NoiseError):
        shaping([1 + 1j, np.nan], 20)


# picking and files

def test_largest_source_in_both_orders():
    assert largest_source({"ring_ps": 3.0, "bias_ps": 5.0}) == "bias_ps"
    assert largest_source({"bias_ps": 5.0, "ring_ps": 3.0}) == "bias_ps"
    assert largest_source({"ring_ps": 5.0, "bias_ps": 3.0}) == "ring_ps"
    assert largest_source({"bias_ps": 3.0, "ring_ps": 5.0}) == "ring_ps"


@pytest.mark.parametrize("jitter", [{}, {"ring_ps": float("nan")}, {"ring_ps": -1.0}, {"ring_ps": "3"}])
def test_largest_source_refuses_bad_figures(jitter):
    with pytest.raises(NoiseError):
        largest_source(jitter)


def test_phase_noise_file_round_trip(tmp_path):
    freqs = np.array([1e4, 1e5, 1e6])
    written = {"ring": np.array([1e-9, 1e-10, 1e-11]), "total": np.array([2e-9, 2e-10, 2e-11])}
    write_phase_noise(tmp_path / "phase_noise.txt", freqs, written, "test")
    offsets_read, read = read_phase_noise(tmp_path / "phase_noise.txt")
    assert offsets_read == pytest.approx(freqs)
    assert read["ring"] == pytest.approx([-90, -100, -110], abs=1e-3)
    assert read["total"] == pytest.approx([-86.99, -96.99, -106.99], abs=1e-2)


def test_garbled_or_missing_phase_noise_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        read_phase_noise(CASES / "phase_noise_garbled.txt")
    with pytest.raises(NoiseError):
        read_phase_noise(tmp_path / "absent.txt")


def test_garbled_params_fail(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("vdd = 1.2\nfilter_r = 12.3k0\n")
    with pytest.raises(NoiseError):
        read_params(path)
    path.write_text("vdd 1.2\n")
    with pytest.raises(NoiseError):
        read_params(path)




# budget

PARAMS = read_params(CASES / "model_tt.params")
FREQS = np.geomspace(1e3, 1e10, 29)
BIAS_PHASES = (np.arange(16) + 0.5) / 16
CHARGE = 0.25e-15
CAPACITANCE = 50e-15
SWING = 1.2
QMAX = CAPACITANCE * SWING


def kick_runs(node=known_isf, pair=known_isf, scatter=2e-5, seed=1):
    """The node run (30 node kicks, then 12 doubles) and the pair run, kicked along the given ISFs."""
    size = CHARGE / QMAX
    noise = np.random.default_rng(seed).normal(0.0, scatter, 72)
    node_times, double_times = walk(30, 0.0, np.arange(30)), walk(12, 0.25, 30 + np.arange(12))
    pair_times = walk(30, 0.5, np.arange(30))
    scale = np.r_[np.ones(30), np.full(12, 2.0)]
    first = kicked_ring(np.r_[node_times, double_times], lambda phase, index: node(phase) * scale[index] * size + noise[index])
    second = kicked_ring(pair_times, lambda phase, index: pair(phase) * size + noise[42 + index])
    settled = first[first >= 12e-9]
    return {
        "runs": [{"rising": first, "times": {"node": node_times, "double": double_times}},
                 {"rising": second, "times": {"pair": pair_times}}],
        "charge": CHARGE, "f0": (settled.size - 1) / (settled[-1] - settled[0]), "swing": SWING,
        "bias_phases": BIAS_PHASES, "tail_mean": 0.3,
    }


def node_spectra(white=1e-22, pair_share=0.5):
    spectra = np.full((16, FREQS.size), white)
    return {"freqs": FREQS, "spectra": spectra, "pair": pair_share * spectra, "capacitance": np.full(16, CAPACITANCE)}


def tail_spectrum(density=1e-40, slope=2e-4):
    return {"freqs": FREQS, "density": np.full(FREQS.size, density), "current": 1e-4, "slope": slope, "devices": {"xv2i.xm9": 1.0}}


def pump_spectra(white=1e-40, flicker=0.0, filtered=1e-40):
    return {"freqs": FREQS, "pump": white + flicker / FREQS, "filter": np.full(FREQS.size, filtered)}


def budget(kick=None, nodes=None, tail=None, pump=None, gain=0.0):
    kick = kick_runs() if kick is None else kick
    return noise_budget(PARAMS, 4, 7, 20, 0.5, kick, nodes or node_spectra(), tail or tail_spectrum(), pump or pump_spectra(),
                        open_loop=lambda *arguments: np.full(np.size(arguments[-1]), gain, complex))


def white_jitter_ps(level, f0=1e9):
    """Jitter (ps) of L = level / f^2 over 10 kHz to 25 MHz."""
    return math.sqrt(2 * level * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * f0) * 1e12


def flat_jitter_ps(level, f0=1e9):
    return math.sqrt(2 * level * (25e6 - 10e3)) / (2 * math.pi * f0) * 1e12


def test_free_ring_jitter_by_the_isf_formula():
    kick = kick_runs()
    found, summary, _ = budget(kick)
    gamma_squared = np.mean(known_isf(BIAS_PHASES) ** 2)
    expected = white_jitter_ps(6 * gamma_squared * 1e-22 / (8 * math.pi ** 2 * QMAX ** 2), kick["f0"])
    assert found["ring_ps"] == pytest.approx(expected, rel=0.02)
    assert found["rj_ps"] == pytest.approx(expected, rel=0.02)
    assert summary["gamma_rms"] == pytest.approx(math.sqrt(0.01 + 0.25 / 2 + 0.04 / 2), rel=0.01)
    assert summary["qmax_c"] == pytest.approx(QMAX)
    assert summary["largest_source"] == "ring"


def test_pair_noise_goes_with_the_pair_isf():
    kick = kick_runs(pair=lambda phase: 2 * known_isf(phase))
    found, _, _ = budget(kick, node_spectra(pair_share=0.25))
    gamma_squared = np.mean(known_isf(BIAS_PHASES) ** 2)
    expected = white_jitter_ps(6 * gamma_squared * (0.75 + 0.25 * 4) * 1e-22 / (8 * math.pi ** 2 * QMAX ** 2), kick["f0"])
    assert found["ring_ps"] == pytest.approx(expected, rel=0.02)


def test_bias_jitter_through_the_tail_slope():
    kick = kick_runs()
    found, summary, _ = budget(kick, tail=tail_spectrum(density=1e-20, slope=2e-4))
    hz_per_amp = loopgain.oscillator_gain(PARAMS, 4, 0.5) / 2e-4
    assert summary["hz_per_amp"] == pytest.approx(hz_per_amp)
    assert found["bias_ps"] == pytest.approx(white_jitter_ps(hz_per_amp ** 2 * 1e-20 / 2, kick["f0"]), rel=1e-3)


def test_pump_and_filter_jitter_at_the_detector():
    kick = kick_runs()
    found, summary, _ = budget(kick, pump=pump_spectra(white=1e-22, filtered=3e-24), gain=1e9)
    to_phase = (2 * math.pi / loopgain.pump_current(PARAMS, 7)) ** 2 / 2 * 20 ** 2
    duty = PARAMS["pfd_reset_s"] * 50e6
    assert summary["pump_duty"] == pytest.approx(duty)
    assert found["pump_ps"] == pytest.approx(flat_jitter_ps(duty * 1e-22 * to_phase, kick["f0"]), rel=1e-3)
    assert found["filter_ps"] == pytest.approx(flat_jitter_ps(3e-24 * to_phase, kick["f0"]), rel=1e-3)
    assert found["ring_ps"] < 1e-6 and found["bias_ps"] < 1e-6


def test_pump_flicker_is_weighted_by_the_square_of_the_duty():
    kick = kick_runs()
    found, _, _ = budget(kick, pump=pump_spectra(flicker=1e-14), gain=1e9)
    to_phase = (2 * math.pi / loopgain.pump_current(PARAMS, 7)) ** 2 / 2 * 20 ** 2
    level = (PARAMS["pfd_reset_s"] * 50e6) ** 2 * 1e-14 * to_phase
    expected = math.sqrt(2 * level * math.log(25e6 / 10e3)) / (2 * math.pi * kick["f0"]) * 1e12
    assert found["pump_ps"] == pytest.approx(expected, rel=0.01)


def test_the_loop_takes_the_ring_noise_and_passes_the_pump_noise():
    kick = kick_runs()
    pump = pump_spectra(white=1e-22)
    free, _, _ = budget(kick, pump=pump, gain=0.0)
    locked, _, _ = budget(kick, pump=pump, gain=1e9)
    assert locked["ring_ps"] < 1e-6 * free["ring_ps"]
    assert free["pump_ps"] < 1e-6 * locked["pump_ps"]


def test_budget_returns_the_plot_spectra():
    _, _, (freqs, sources) = budget()
    assert freqs[0] == pytest.approx(1e3) and freqs[-1] == pytest.approx(100e6)
    assert sources["total"] == pytest.approx(sum(sources[name] for name in ("ring", "bias", "pump", "filter")))


def test_a_tail_slope_of_the_wrong_sign_fails():
    with pytest.raises(NoiseError, match="slope"):
        budget(tail=tail_spectrum(slope=-2e-4))


def test_missing_or_garbled_measurements_fail():
    kick = kick_runs()
    without_pair = dict(kick, runs=kick["runs"][:1])
    with pytest.raises(NoiseError, match="pair"):
        budget(without_pair)
    nodes = node_spectra()
    nodes["spectra"][3, 5] = float("nan")
    with pytest.raises(NoiseError):
        budget(kick, nodes)
    with pytest.raises(NoiseError):
        budget(kick, dict(node_spectra(), capacitance=np.full(15, CAPACITANCE)))
    with pytest.raises(NoiseError):
        budget(kick, dict(node_spectra(), capacitance=np.zeros(16)))
    with pytest.raises(NoiseError, match="band 4"):
        budget(dict(kick, f0=0.8e9))


def test_a_large_kick_fails():
    with pytest.raises(NoiseError, match="qmax"):
        budget(dict(kick_runs(), charge=1e-15))


def test_budget_file_lists_every_figure(tmp_path):
    _, summary, _ = budget()
    write_budget(tmp_path / "noise_budget.txt", summary | {"cpu_s": 12.0})
    lines = (tmp_path / "noise_budget.txt").read_text().splitlines()
    assert lines[0].startswith("#")
    written = dict(line.split(" = ", 1) for line in lines[1:])
    assert written["largest_source"] == "ring"
    assert float(written["rj_ps"]) == pytest.approx(summary["rj_ps"], rel=1e-5)
    assert float(written["cpu_s"]) == 12.0
