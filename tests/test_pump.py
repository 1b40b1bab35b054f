import pytest

from measure.pump import figures, read_segments
from measure.waves import WaveError

EARLY, LATE = -150e-12, 150e-12


def pump(lag, current=84e-6, early=EARLY, late=LATE):
    """A linear pump whose charge drawn from the filter is zero with fdiv lagging by lag."""
    return {
        "probe_charge_early": current * (lag - early),
        "probe_charge_late": current * (lag - late),
        "fdiv_lag_early": early,
        "fdiv_lag_late": late,
        "idle_offset": 0.0,
    }


def lines(segments):
    return "\n".join(f"{kind}_{index} = {value:.9e}" for index, segment in enumerate(segments) for kind, value in segment.items())


def test_known_lag_and_current():
    segments = [pump(0.0)] * 48
    segments[3 * 6 + 1] = pump(40e-12, current=60e-6)
    found = figures(read_segments(lines(segments)))
    assert found["spe_6_600"] == pytest.approx(40.0)
    assert found["icp_6_600"] == pytest.approx(60.0)
    assert found["spe_6_350"] == pytest.approx(0.0, abs=1e-9)
    assert found["spe_max_ps"] == pytest.approx(40.0)


def test_weak_pump_reads_the_same_phase_error():
    nominal = figures([pump(-70e-12)] * 48)
    weak = figures([pump(-70e-12, current=0.86 * 84e-6)] * 48)
    assert weak["spe_15_850"] == pytest.approx(nominal["spe_15_850"])
    assert weak["spe_15_850"] == pytest.approx(-70.0)
    assert weak["icp_15_850"] == pytest.approx(0.86 * 84.0)


def test_charge_leaving_the_filter_means_fdiv_lags():
    segment = pump(0.0)
    segment["probe_charge_early"] += 4.2e-15
    segment["probe_charge_late"] += 4.2e-15
    found = figures([segment] * 48)
    assert found["spe_0_350"] == pytest.approx(50.0)


def test_measured_lags_shift_the_crossing():
    segments = [pump(25e-12, early=-140e-12, late=160e-12)] * 48
    found = figures(segments)
    assert found["spe_9_600"] == pytest.approx(25.0)


@pytest.mark.parametrize("first, second", [(2e-3, -5e-3), (-5e-3, 2e-3)])
def test_worst_idle_error_in_either_order(first, second):
    segments = [pump(0.0) for _ in range(48)]
    segments[5]["idle_offset"], segments[40]["idle_offset"] = first, second
    found = figures(read_segments(lines(segments)))
    assert found["idle_error_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [(30e-12, -90e-12), (-90e-12, 30e-12)])
def test_worst_phase_error_in_either_order(first, second):
    segments = [pump(0.0)] * 48
    segments[0], segments[47] = pump(first, current=48e-6), pump(second, current=138e-6)
    found = figures(read_segments(lines(segments)))
    assert found["spe_max_ps"] == pytest.approx(90.0)


def test_swapped_charges_fail():
    segment = pump(0.0)
    segment["probe_charge_early"], segment["probe_charge_late"] = segment["probe_charge_late"], segment["probe_charge_early"]
    with pytest.raises(WaveError):
        figures([segment] * 48)


def test_equal_lags_fail():
    with pytest.raises(WaveError):
        figures([pump(0.0, early=10e-12, late=10e-12)] * 48)


def test_missing_segment_fails():
    text = lines([pump(0.0)] * 48).replace("fdiv_lag_late_17 =", "fdiv_lag_late_x =")
    with pytest.raises(WaveError):
        read_segments(text)


@pytest.mark.parametrize("garbled", ["nan?", "nan", "", "1.0e-15x"])
def test_garbled_value_fails(garbled):
    text = lines([pump(0.0)] * 48).replace("idle_offset_3 = 0.000000000e+00", f"idle_offset_3 = {garbled}")
    with pytest.raises(WaveError):
        read_segments(text)


def test_short_list_fails():
    with pytest.raises(WaveError):
        figures([pump(0.0)] * 47)
