from pathlib import Path

import numpy as np
import pytest

from measure.waves import WaveError, average, crossings, mean_period, read_table

CASES = Path(__file__).parent / "cases"


def square(period, delay, stop, step=1e-12, rise=20e-12):
    """A 0 to 1.2 V clock with linear edges, first rising edge centred at delay."""
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay + rise / 2, period)
    high = np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1)
    return time, 1.2 * high


def test_rising_edges_of_a_known_clock():
    time, value = square(1e-9, 0.3e-9, 5e-9)
    edges = crossings(time, value, 0.6, "rise")
    assert edges[:3] == pytest.approx([0.3e-9, 1.3e-9, 2.3e-9], abs=1e-13)


def test_falling_edges_are_half_a_period_later():
    time, value = square(1e-9, 0.3e-9, 5e-9)
    rising, falling = crossings(time, value, 0.6, "rise"), crossings(time, value, 0.6, "fall")
    assert falling[0] - rising[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_period_of_a_known_clock():
    time, value = square(1.25e-9, 0.1e-9, 20e-9)
    assert mean_period(crossings(time, value, 0.6)) == pytest.approx(1.25e-9, rel=1e-4)


def test_ringing_at_the_threshold_gives_one_edge():
    time = np.linspace(0, 10e-9, 10001)
    value = 0.6 + 0.6 * np.tanh((time - 5e-9) / 0.2e-9) + 0.02 * np.sin(2 * np.pi * time / 0.05e-9)
    assert crossings(time, value, 0.6, "rise", hysteresis=0.1).size == 1


def test_unknown_edge_name_fails():
    time, value = square(1e-9, 0.3e-9, 5e-9)
    with pytest.raises(WaveError):
        crossings(time, value, 0.6, "up")


def test_average_of_a_step():
    time = np.array([0.0, 1e-9, 1e-9 + 1e-15, 3e-9])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    assert average(time, value, 0, 3e-9) == pytest.approx(7 / 3, rel=1e-4)
    assert average(time, value, 2e-9, 3e-9) == pytest.approx(3.0)


def test_average_outside_the_run_fails():
    with pytest.raises(WaveError):
        average([0, 1e-9], [1, 1], 0, 2e-9)


def test_table_is_read_by_name():
    table = read_table(CASES / "table_good.txt")
    assert list(table) == ["time", "v(a)", "i(vdd)"]
    assert table["i(vdd)"][2] == pytest.approx(-3e-3)


@pytest.mark.parametrize("name", ["table_short_row.txt", "table_garbled.txt", "no_such_table.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(WaveError):
        read_table(CASES / name)
