import numpy as np
import pytest

from measure.lock import count_error, hold_cycles, phase_errors, supply_power
from measure.waves import WaveError

REF = np.arange(30) * 20e-9 + 5e-9


def test_lagging_divider_gives_positive_error():
    errors = phase_errors(REF, REF + 150e-12)[:, 1]
    assert errors == pytest.approx(np.full(30, 150e-12), abs=1e-15)


def test_leading_divider_gives_negative_error():
    errors = phase_errors(REF, REF - 40e-12)[:, 1]
    assert errors == pytest.approx(np.full(30, -40e-12), abs=1e-15)


def test_divider_edges_far_away_are_not_paired():
    with pytest.raises(WaveError):
        phase_errors(REF, [REF[-1] + 50e-9])


def test_decaying_error_holds_from_where_it_settles():
    errors = 1e-9 * np.exp(-np.arange(100) / 8.0)
    held = hold_cycles(errors, 20e-12)
    settled = int(np.argmax(errors - errors[-1] <= 20e-12))
    assert held == 100 - settled


def test_hold_picks_the_last_excursion_in_either_direction():
    errors = np.zeros(50)
    errors[30] = 25e-12
    assert hold_cycles(errors, 20e-12) == 19
    errors[30] = -25e-12
    assert hold_cycles(errors, 20e-12) == 19
    errors[30], errors[40] = -25e-12, 25e-12
    assert hold_cycles(errors, 20e-12) == 9


def test_hold_of_no_errors_fails():
    with pytest.raises(WaveError):
        hold_cycles([], 20e-12)


def test_count_of_an_exact_ratio_is_zero():
    vco = np.arange(0, 700e-9, 1e-9) + 0.3e-9
    assert count_error(REF, vco, 20, 20) == 0


def test_count_catches_a_wrong_ratio_in_both_directions():
    fast = np.arange(0, 700e-9, 20e-9 / 21) + 0.3e-9
    slow = np.arange(0, 700e-9, 20e-9 / 19) + 0.3e-9
    assert count_error(REF, fast, 20, 20) == 20
    assert count_error(REF, slow, 20, 20) == -20


def test_count_needs_edges_over_the_window():
    with pytest.raises(WaveError):
        count_error(REF, np.arange(400e-9, 700e-9, 1e-9), 20, 20)
    with pytest.raises(WaveError):
        count_error(REF, np.arange(0, 700e-9, 1e-9), 20, 40)


def test_supply_power_has_the_right_sign_and_size():
    time = np.linspace(0, 1e-6, 101)
    current = np.full(101, -2.5e-3)
    assert supply_power(time, current, 1.2, 0, 1e-6) == pytest.approx(3e-3)
    assert supply_power(time, -current, 1.2, 0, 1e-6) == pytest.approx(-3e-3)
