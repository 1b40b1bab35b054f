import pytest

from measure.temperature import chosen_band, frequency_at, lock_voltage, margin_mv
from measure.waves import WaveError

WINDOW = (0.35, 0.85)


def band(low, high):
    return [(volts, low + (high - low) * (volts - 0.35) / 0.5) for volts in (0.35, 0.6, 0.85)]


def test_frequency_between_points():
    assert frequency_at(band(900e6, 1000e6), 0.57) == pytest.approx(944e6)


def test_nearest_band_at_the_preset():
    sweep = {3: band(1000e6, 1150e6), 4: band(930e6, 1070e6), 5: band(860e6, 990e6)}
    assert chosen_band(sweep, 0.6, 950e6) == 5
    assert chosen_band(sweep, 0.6, 990e6) == 4
    assert chosen_band(dict(reversed(sweep.items())), 0.6, 990e6) == 4


def test_lock_voltage_inside_the_sweep():
    assert lock_voltage(band(900e6, 1000e6), 925e6) == pytest.approx(0.475)


def test_lock_voltage_of_a_curved_band():
    points = [(volts, 800e6 + 400e6 * (volts - 0.35) - 200e6 * (volts - 0.35) ** 2) for volts in (0.35, 0.6, 0.85)]
    volts = lock_voltage(points, 900e6)
    assert 800e6 + 400e6 * (volts - 0.35) - 200e6 * (volts - 0.35) ** 2 == pytest.approx(900e6)


def test_lock_voltage_beyond_either_end_is_extrapolated():
    assert lock_voltage(band(900e6, 1000e6), 880e6) == pytest.approx(0.25)
    assert lock_voltage(band(900e6, 1000e6), 1010e6) == pytest.approx(0.90)


def test_margin_sign_and_nearer_edge():
    assert margin_mv(0.40, WINDOW) == pytest.approx(50)
    assert margin_mv(0.80, WINDOW) == pytest.approx(50)
    assert margin_mv(0.70, WINDOW) == pytest.approx(150)
    assert margin_mv(0.25, WINDOW) == pytest.approx(-100)
    assert margin_mv(0.90, WINDOW) == pytest.approx(-50)


def test_garbled_or_short_sweep_fails():
    with pytest.raises(WaveError):
        lock_voltage(band(1000e6, 900e6), 950e6)
    with pytest.raises(WaveError):
        lock_voltage(band(900e6, 1000e6)[:2], 950e6)
    with pytest.raises(WaveError):
        lock_voltage([(0.35, 9e8), (0.6, float("nan")), (0.85, 1e9)], 950e6)
    with pytest.raises(WaveError):
        frequency_at(band(900e6, 1000e6), 0.9)
    with pytest.raises(WaveError):
        chosen_band({}, 0.6, 950e6)
    with pytest.raises(WaveError):
        margin_mv(float("nan"), WINDOW)
