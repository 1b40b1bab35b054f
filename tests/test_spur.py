import math

import numpy as np
import pytest

from measure.spur import fref_amplitude, lock_points, spur_dbc, worst
from measure.waves import WaveError

REFERENCE = 50e6


def ripple(amplitude, ramp, cycles=4, phase=0.3, spike=0.0):
    """A sine at the reference on a ramp, on an uneven time grid, with an optional second harmonic."""
    steps = np.cumsum(np.random.default_rng(1).uniform(5e-12, 40e-12, 20000))
    time = np.concatenate(([0.0], steps[steps < (cycles + 2) / REFERENCE]))
    value = 0.6 + ramp * time + amplitude * np.sin(2 * math.pi * REFERENCE * time + phase)
    value += spike * np.sin(4 * math.pi * REFERENCE * time)
    return time, value


def test_sine_amplitude_is_read():
    time, value = ripple(1e-3, 0.0)
    assert fref_amplitude(time, value, REFERENCE, 1 / REFERENCE, 4) == pytest.approx(1e-3, rel=0.02)


def test_ramp_is_ignored():
    time, value = ripple(0.5e-3, 2e4)
    assert fref_amplitude(time, value, REFERENCE, 1 / REFERENCE, 1) == pytest.approx(0.5e-3, rel=0.03)
    assert fref_amplitude(time, value, REFERENCE, 1 / REFERENCE, 2) == pytest.approx(0.5e-3, rel=0.03)
    time, value = ripple(0.5e-3, -2e4, phase=1.9)
    assert fref_amplitude(time, value, REFERENCE, 1.5 / REFERENCE, 3) == pytest.approx(0.5e-3, rel=0.03)


def test_harmonic_is_not_counted():
    time, value = ripple(1e-3, 1e4, spike=3e-3)
    assert fref_amplitude(time, value, REFERENCE, 1 / REFERENCE, 4) == pytest.approx(1e-3, rel=0.03)


def test_ramp_alone_reads_near_zero():
    time, value = ripple(0.0, 5e4)
    assert fref_amplitude(time, value, REFERENCE, 1 / REFERENCE, 1) < 1e-6


def test_window_outside_the_run_fails():
    time, value = ripple(1e-3, 0.0, cycles=4)
    with pytest.raises(WaveError):
        fref_amplitude(time, value, REFERENCE, 3 / REFERENCE, 4)


def test_part_of_a_cycle_fails():
    time, value = ripple(1e-3, 0.0)
    with pytest.raises(WaveError):
        fref_amplitude(time, value, REFERENCE, 1 / REFERENCE, 0)
    with pytest.raises(WaveError):
        fref_amplitude(time, value, REFERENCE, 1 / REFERENCE, 1.5)


def test_garbled_samples_fail():
    time, value = ripple(1e-3, 0.0)
    value[100] = float("nan")
    with pytest.raises(WaveError):
        fref_amplitude(time, value, REFERENCE, 1 / REFERENCE, 2)
    with pytest.raises(WaveError):
        fref_amplitude(time[::-1], value[::-1], REFERENCE, 1 / REFERENCE, 2)


def test_spur_of_known_ripple():
    # 0.7 mV at 400 MHz/V: 280 kHz of deviation, sidebands of 2.8e-3
    assert spur_dbc(400e6, 0.7e-3, REFERENCE) == pytest.approx(20 * math.log10(2.8e-3))
    assert spur_dbc(400e6, 0.7e-3, REFERENCE) == pytest.approx(-51.06, abs=0.01)


def test_double_gain_adds_six_db():
    assert spur_dbc(800e6, 1e-3, REFERENCE) - spur_dbc(400e6, 1e-3, REFERENCE) == pytest.approx(6.02, abs=0.01)


def test_zero_or_negative_input_fails():
    with pytest.raises(WaveError):
        spur_dbc(400e6, 0.0, REFERENCE)
    with pytest.raises(WaveError):
        spur_dbc(-400e6, 1e-3, REFERENCE)


def test_worst_in_both_orders():
    assert worst({(3, 0): -52.0, (5, 15): -41.5}) == ((5, 15), -41.5)
    assert worst({(5, 15): -41.5, (3, 0): -52.0}) == ((5, 15), -41.5)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(WaveError):
        worst({})
    with pytest.raises(WaveError):
        worst({(1, 1): -50.0, (2, 2): float("nan")})


def linear_band(low, high, levels=(0.35, 0.475, 0.6, 0.725, 0.85)):
    return [(volts, low + (high - low) * (volts - 0.35) / 0.5) for volts in levels]


def test_lock_voltage_and_gain_of_a_straight_band():
    found, unlocked = lock_points({4: linear_band(880e6, 1020e6)}, [900e6, 950e6, 1000e6], (0.35, 0.85))
    assert unlocked == []
    assert found[4, 950e6][0] == pytest.approx(0.6)
    assert found[4, 900e6][0] == pytest.approx(0.35 + 0.5 * 20 / 140)
    assert found[4, 1000e6][1] == pytest.approx(280e6)


def test_gain_of_a_curved_band_is_local():
    points = [(volts, 800e6 + 400e6 * (volts - 0.35) - 200e6 * (volts - 0.35) ** 2) for volts in (0.35, 0.475, 0.6, 0.725, 0.85)]
    found, _ = lock_points({2: points}, [850e6], (0.35, 0.85))
    volts, gain = found[2, 850e6]
    assert 800e6 + 400e6 * (volts - 0.35) - 200e6 * (volts - 0.35) ** 2 == pytest.approx(850e6)
    assert gain == pytest.approx(400e6 - 400e6 * (volts - 0.35), rel=1e-6)


def test_band_that_reaches_no_target_is_listed():
    found, unlocked = lock_points({0: linear_band(1210e6, 1380e6), 5: linear_band(880e6, 1020e6)}, [800e6, 850e6, 900e6, 950e6, 1000e6], (0.35, 0.85))
    assert unlocked == [0]
    assert {band for band, _ in found} == {5}


def test_falling_or_short_sweep_fails():
    with pytest.raises(WaveError):
        lock_points({1: linear_band(1000e6, 900e6)}, [950e6], (0.35, 0.85))
    with pytest.raises(WaveError):
        lock_points({1: linear_band(900e6, 1000e6, levels=(0.35, 0.85))}, [950e6], (0.35, 0.85))
    with pytest.raises(WaveError):
        lock_points({1: linear_band(900e6, 1000e6, levels=(0.4, 0.6, 0.85))}, [950e6], (0.35, 0.85))


def test_pump_windows_fall_between_code_changes_at_quiet_times():
    from benches.spur import CODES, CYCLE, EDGE_TIME, MEASURE_CYCLES, pump_plan

    groups, changes, windows, stop = pump_plan(3)
    assert len(windows) == 3 * CODES
    times = [time for time, _ in changes]
    for (group, code), start in windows.items():
        before = [change for change in changes if change[0] <= start]
        assert before[-1][1] == code
        assert start - before[-1][0] >= CYCLE - 1e-9
        assert not any(start < time < start + MEASURE_CYCLES * CYCLE for time in times + groups)
        assert ((start - EDGE_TIME) / CYCLE) % 1 == pytest.approx(0.5)
    assert max(windows.values()) + MEASURE_CYCLES * CYCLE == pytest.approx(stop)


def test_close_lock_voltages_share_a_run():
    from benches.spur import merged

    levels, owner = merged({(5, 18): 0.40, (6, 17): 0.44, (7, 16): 0.47, (4, 20): 0.50})
    assert levels == pytest.approx([0.42, 0.485])
    assert owner == {(5, 18): 0, (6, 17): 0, (7, 16): 1, (4, 20): 1}


def test_inner_levels_follow_the_verified_window():
    from benches.spur import inner_levels, verified_window

    assert inner_levels((0.35, 0.85)) == pytest.approx((0.475, 0.6, 0.725))
    assert inner_levels(verified_window(1.26)) == pytest.approx((0.48812, 0.62625, 0.76438), abs=1e-4)
    assert inner_levels(verified_window(1.14)) == pytest.approx((0.45438, 0.58625, 0.71812), abs=1e-4)


def window_band(low, high, window):
    """A straight band through low at 0.35 V and high at 0.85 V, swept at the window's ends and inner levels."""
    from benches.spur import inner_levels

    levels = (window[0], *inner_levels(window), window[1])
    return [(volts, low + (high - low) * (volts - 0.35) / 0.5) for volts in levels]


def test_lock_points_above_0_85_v_count_at_a_wide_window():
    window = (0.35, 0.9025)
    sweep = {6: window_band(880e6, 990e6, window)}
    found, unlocked = lock_points(sweep, [900e6, 950e6, 1000e6], window)
    assert unlocked == []
    assert found[6, 1000e6][0] == pytest.approx(0.35 + 120 / 220)
    assert found[6, 1000e6][1] == pytest.approx(220e6)
    narrow, _ = lock_points(sweep, [900e6, 950e6, 1000e6], (0.35, 0.85))
    assert (6, 1000e6) not in narrow


def test_lock_points_below_0_35_v_count_at_a_wide_window():
    window = (0.3225, 0.85)
    found, _ = lock_points({9: window_band(805e6, 905e6, window)}, [800e6], window)
    assert found[9, 800e6][0] == pytest.approx(0.325)


def test_a_sweep_short_of_the_verified_window_fails():
    with pytest.raises(WaveError, match="span"):
        lock_points({6: window_band(880e6, 980e6, (0.35, 0.85))}, [900e6], (0.35, 0.9025))
    with pytest.raises(WaveError, match="span"):
        lock_points({6: window_band(880e6, 980e6, (0.35, 0.85))}, [900e6], (0.3225, 0.85))
