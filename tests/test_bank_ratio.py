import numpy as np
import pytest

from benches.loop import TABLE_MV, BenchError, bank_ratio_error, best_halves, lock_voltage


def speed(volts):
    """Band 0 of an unscaled bank: 1.21 to 1.51 GHz over the table."""
    return 1.0e9 + 0.6e9 * volts


def fit(halves=19, scale=lambda band, volts: 1.0, base=speed):
    """Tables that follow the bank's law (halves + 2c) exactly, each band then scaled."""
    return {f"f_{band}_{mv}": base(mv / 1e3) * halves / (halves + 2 * band) * scale(band, mv / 1e3)
            for band in range(16) for mv in TABLE_MV}


def faster_bands(*steps):
    """Bands up to and including each given band run faster by its factor, so the step from
    that band to the next misses the law by the factor and no other step moves."""
    return lambda band, volts: np.prod([1 + error for last, error in steps if band <= last])


# exact law

def test_law_of_the_fit_gives_no_error():
    error, band, _ = bank_ratio_error(fit(17), 17)
    assert abs(error) < 1e-9
    assert 1 <= band <= 15


def test_other_halves_give_the_signed_error_of_the_first_pair_inside():
    # band 2 reaches 1.0 GHz at the bottom of the table (1.21 GHz 17/21), so the step from
    # band 2 to band 3 is the first inside, and (17 + 6)/(17 + 4) against (19 + 6)/(19 + 4)
    error, band, _ = bank_ratio_error(fit(17), 19)
    assert error == pytest.approx(100 * (23 * 23 / (21 * 25) - 1), abs=1e-9)
    assert band == 3
    error, band, _ = bank_ratio_error(fit(17), 15)
    assert error == pytest.approx(100 * (23 * 19 / (21 * 21) - 1), abs=1e-9)
    assert band == 3


# one step off

@pytest.mark.parametrize("sign", [1, -1])
def test_one_step_off_by_a_percent(sign):
    error, band, _ = bank_ratio_error(fit(scale=faster_bands((4, sign * 0.01))))
    assert error == pytest.approx(sign * 1.0, abs=1e-9)
    assert band == 5


@pytest.mark.parametrize("first, second, expected", [
    (0.006, -0.015, (-1.5, 7)),
    (-0.015, 0.006, (-1.5, 4)),
    (0.015, -0.006, (1.5, 4)),
    (-0.006, 0.015, (1.5, 7)),
])
def test_the_larger_of_two_errors_is_kept(first, second, expected):
    error, band, _ = bank_ratio_error(fit(scale=faster_bands((3, first), (6, second))))
    assert (round(error, 9), band) == expected


def test_worst_between_levels_is_found_where_a_band_leaves_the_range():
    # band 4's step grows from 0 to 2 % over the table and band 4 reaches 1.0 GHz between
    # 0.600 and 0.725 V, so the worst lies on that crossing and not at a level of the table
    params = fit(scale=lambda band, volts: 1 + 0.04 * (volts - 0.35) if band <= 4 else 1.0)
    volts = np.array(TABLE_MV) / 1e3
    faster = np.array([params[f"f_4_{mv}"] for mv in TABLE_MV])
    slower = np.array([params[f"f_5_{mv}"] for mv in TABLE_MV])
    crossing = float(np.interp(1e9, faster, volts))
    expected = 100 * (1e9 / float(np.interp(crossing, volts, slower)) / (29 / 27) - 1)
    error, band, level = bank_ratio_error(params)
    assert 0.600 < crossing < 0.725
    assert (band, level) == (5, pytest.approx(crossing, abs=1e-9))
    assert error == pytest.approx(expected, abs=1e-9)
    assert error > 1.0 + 0.1


# what can't be measured

def test_no_pair_inside_the_range_fails():
    params = {f"f_{band}_{mv}": speed(mv / 1e3) / 2 ** band for band in range(16) for mv in TABLE_MV}
    with pytest.raises(BenchError):
        bank_ratio_error(params)


@pytest.mark.parametrize("missing", ["f_0_350", "f_5_600", "f_15_850"])
def test_missing_table_entry_fails(missing):
    params = fit()
    del params[missing]
    with pytest.raises(BenchError):
        bank_ratio_error(params)


def test_halves_that_are_not_positive_fail():
    with pytest.raises(BenchError):
        bank_ratio_error(fit(), 0)


# choice of the halves

def test_the_law_of_a_lone_fit_is_chosen():
    halves, error = best_halves([fit(17)])
    assert halves == 17
    assert abs(error) < 1e-9


@pytest.mark.parametrize("order", [1, -1])
def test_the_halves_between_two_fits_are_chosen(order):
    # the fit at 17 halves steps first from band 2 to 3 in the range, the fit at 21 from band 3
    # to 4; at 19 they miss by 529/525 and 725/729, and at 18 and 20 one of them misses further
    halves, error = best_halves([fit(17), fit(21)][::order])
    assert halves == 19
    assert error == pytest.approx(100 * (529 / 525 - 1), abs=1e-9)


def test_no_fit_fails():
    with pytest.raises(BenchError):
        best_halves([])


# lock voltage at a ratio

def test_lock_voltage_follows_the_ratio():
    params = {f"f_{band}_{mv}": 0.5e9 + 0.8e9 * mv / 1e3 for band in range(16) for mv in TABLE_MV}
    assert lock_voltage(params, 3, 16)[0] == pytest.approx(0.375)
    assert lock_voltage(params, 3, 20)[0] == pytest.approx(0.625)
    assert lock_voltage(params, 3)[0] == pytest.approx(0.625)
    with pytest.raises(BenchError):
        lock_voltage(params, 3, 24)
