import math
from pathlib import Path

import numpy as np
import pytest

from benches.ngspice import BenchError
from benches.noise_runs import KICK_RUNS, check_totals, device_shares, kick_times, pair_device, read_period, read_spectrum, tail_device
from model.noise import (NoiseError, check_frequency, check_linearity, isf_fit, isf_value, kick_linearity, kick_shifts,
                         largest_source, offsets, read_params, read_phase_noise, ring_phase_noise, rms_jitter, shaping,
                         split_spectrum, write_phase_noise)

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


# kick schedule and period

@pytest.mark.parametrize("kinds", [("node", "pair", "double"), *KICK_RUNS.values()])
@pytest.mark.parametrize("error", [-3e-3, -6e-4, 0.0, 6e-4, 1.5e-3])
def test_kicks_cover_the_cycle_when_the_period_is_off(error, kinds):
    period = 1e-9
    true_period = period * (1 + error)
    times = kick_times(period, kinds)
    assert {kind: times[kind].size for kind in times} == {kind: {"double": 12}.get(kind, 30) for kind in kinds}
    starts = np.sort(np.concatenate(list(times.values())))
    assert np.min(np.diff(starts)) > 4 * period
    assert starts[0] == pytest.approx(12e-9, abs=period)
    if "double" in kinds:
        assert times["double"].min() > max(times[kind].max() for kind in kinds if kind != "double")
    for kind, kicks in times.items():
        phases = np.sort(np.mod(kicks / true_period, 1.0))
        gaps = np.diff(np.append(phases, phases[0] + 1))
        assert gaps.max() < (0.1 if kind != "double" else 0.16), kind


def test_the_kick_runs_hold_every_kind_once():
    kinds = [kind for run in KICK_RUNS.values() for kind in run]
    assert sorted(kinds) == ["double", "node", "pair"]
    assert "node" in next(iter(KICK_RUNS.values())), "the bias levels come from the clean cycle before the first run's node kicks"


@pytest.mark.parametrize("kinds", [(), ("node", "wrong"), ("triple",)])
def test_unknown_kick_kinds_fail(kinds):
    with pytest.raises(BenchError):
        kick_times(1e-9, kinds)


def ring_table(path, period, amplitude, stop=42e-9, step=5e-12):
    time = np.arange(0, stop, step)
    wave = amplitude * np.sin(2 * math.pi * time / period)
    rows = ["time v(xvco.op1) v(xvco.on1)"] + [f"{t:.6e} {v / 2 + 0.6:.6e} {-v / 2 + 0.6:.6e}" for t, v in zip(time, wave)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_period_of_a_known_ring(tmp_path):
    assert read_period(ring_table(tmp_path / "period.txt", 1.0013e-9, 1.0), 4, 0.5) == pytest.approx(1.0013e-9, rel=1e-5)
    assert read_period(ring_table(tmp_path / "period.txt", 1.1e-9, 1.0), 4, 0.5) == pytest.approx(1.1e-9, rel=1e-5)


def test_a_ring_that_does_not_oscillate_fails(tmp_path):
    with pytest.raises(BenchError, match="does not oscillate"):
        read_period(ring_table(tmp_path / "period.txt", 1e-9, 0.01), 4, 0.5)
    with pytest.raises(BenchError, match="does not oscillate"):
        read_period(ring_table(tmp_path / "period.txt", 5e-9, 1.0), 4, 0.5)
    with pytest.raises(BenchError):
        read_period(CASES / "table_garbled.txt", 4, 0.5)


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


def kick_experiment(scale, scatter=1e-4, seed=1, bend=second_order):
    """Single and double kicks of scale times 0.1 fC into a ring of qmax 60 fC, through kick_shifts.

    A kick of charge fraction u shifts the phase by Gamma(x) u + bend(x) u^2,
    and every measured shift carries the same absolute scatter (rad).
    """
    charge, qmax = scale * 0.1e-15, 60e-15
    times = {kind: start + 5e-12 for kind, start in kick_times(1e-9).items()}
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


@pytest.mark.parametrize("case", ["noise_spectrum_nan.txt", "noise_spectrum_negative.txt", "table_garbled.txt"])
def test_bad_noise_spectrum_fails(case):
    with pytest.raises(BenchError):
        read_spectrum(CASES / case)


def test_noise_spectrum_is_squared():
    freqs, density = read_spectrum(CASES / "noise_spectrum_good.txt")
    assert freqs[0] == pytest.approx(1e3)
    assert density[0] == pytest.approx(4e-18, rel=1e-9)


def test_pair_device_from_the_ring_stage(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ringstage vdd vss inp inn outp outn itail\n"
                       "xm1 outn inp tail vss sg13_lv_nmos w=7u l=0.13u ng=2\n"
                       "XM2 outp inn tail vss sg13_lv_nmos w=7u l=0.13u ng=2\n"
                       "xm5 outp outn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2\n.ends ringstage\n")
    assert pair_device(netlist) == ("xm2", "sg13_lv_nmos")
    netlist.write_text(".subckt ringstage vdd vss outp\nxm5 outp outn vdd vdd sg13_lv_pmos w=4u l=0.13u\n.ends\n")
    with pytest.raises(BenchError):
        pair_device(netlist)


def test_tail_device_from_the_ring_stage(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt v2i a b\nxm9 itail itail vss vss sg13_lv_nmos w=3u l=0.26u\n.ends\n"
                       ".subckt ringstage vdd vss inp inn outp outn itail\n"
                       "xm1 outn inp tail vss sg13_lv_nmos w=7u l=0.13u ng=2\n"
                       "xm3 tail itail vss vss sg13_lv_nmos w=24u l=0.26u ng=4\n.ends ringstage\n")
    assert tail_device(netlist) == "sg13_lv_nmos w=24u l=0.26u ng=4"
    netlist.write_text(".subckt ringstage vdd vss itail\nxm1 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(BenchError):
        tail_device(netlist)


def test_device_shares_add_the_parts_in_power():
    shares = device_shares(CASES / "noise_totals.txt")
    assert list(shares) == ["xv2i.xm9", "xv2i.xr1"]
    assert shares["xv2i.xm9"] == pytest.approx(25 / 34, rel=1e-6)
    assert shares["xv2i.xr1"] == pytest.approx(9 / 34, rel=1e-6)


def test_device_shares_without_totals_fail():
    with pytest.raises(BenchError):
        device_shares(CASES / "noise_spectrum_good.txt")


@pytest.mark.parametrize("case", ["noise_totals_nan.txt", "noise_totals_negative.txt", "noise_spectrum_good.txt"])
def test_negative_nan_or_missing_noise_totals_fail(case):
    with pytest.raises(BenchError):
        check_totals(CASES / case)
    with pytest.raises(BenchError):
        device_shares(CASES / case)
