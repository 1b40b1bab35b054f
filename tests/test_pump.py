import pytest

from measure.pump import figures, read_segments
from measure.waves import WaveError


def lines(charges, offsets):
    text = [f"probe_charge_{k} = {charge:.6e}" for k, charge in enumerate(charges)]
    text += [f"idle_offset_{k} = {offset:.6e}" for k, offset in enumerate(offsets)]
    return "\n".join(text)


def test_known_charge_gives_known_phase_error():
    charges = [0.0] * 48
    charges[3 * 6 + 1] = 8.4e-15
    found = figures(read_segments(lines(charges, [0.0] * 48)))
    assert found["spe_6_600"] == pytest.approx(100.0)
    assert found["spe_max_ps"] == pytest.approx(100.0)


def test_code_scales_the_pump_current():
    charges = [4.8e-15] * 48
    found = figures(read_segments(lines(charges, [0.0] * 48)))
    assert found["spe_0_350"] == pytest.approx(100.0)
    assert found["spe_15_850"] == pytest.approx(4.8e-15 / 138e-6 * 1e12)


def test_charge_into_the_filter_is_a_leading_divider():
    charges = [0.0] * 48
    charges[0] = -4.8e-15
    found = figures(read_segments(lines(charges, [0.0] * 48)))
    assert found["spe_0_350"] == pytest.approx(-100.0)
    assert found["spe_max_ps"] == pytest.approx(100.0)


@pytest.mark.parametrize("first, second", [(2e-3, -5e-3), (-5e-3, 2e-3)])
def test_worst_idle_error_in_either_order(first, second):
    offsets = [0.0] * 48
    offsets[5], offsets[40] = first, second
    found = figures(read_segments(lines([0.0] * 48, offsets)))
    assert found["idle_error_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [(3e-15, -9e-15), (-9e-15, 3e-15)])
def test_worst_phase_error_in_either_order(first, second):
    charges = [0.0] * 48
    charges[47], charges[0] = first, second
    found = figures(read_segments(lines(charges, [0.0] * 48)))
    worst = max(abs(first) / 138e-6, abs(second) / 48e-6) * 1e12
    assert found["spe_max_ps"] == pytest.approx(worst)


def test_missing_segment_fails():
    text = lines([0.0] * 48, [0.0] * 48).replace("probe_charge_17 =", "probe_charge_x =")
    with pytest.raises(WaveError):
        read_segments(text)


@pytest.mark.parametrize("garbled", ["nan?", "nan"])
def test_garbled_value_fails(garbled):
    text = lines([0.0] * 48, [0.0] * 48).replace("idle_offset_3 = 0.000000e+00", f"idle_offset_3 = {garbled}")
    with pytest.raises(WaveError):
        read_segments(text)
