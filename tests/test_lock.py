import numpy as np
import pytest

from measure.lock import count_error, cycle_counts, hold_cycles, phase_errors, slip_count, step_error, supply_power, wrong_corrections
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


TOLERANCE = 20e-12
LIMIT = 150e-12


def settling(final, cycles=80):
    """A 1 ns step that decays onto final with a time constant of six cycles; it enters
    the 20 ps band around final at cycle 24 (960 exp(-k/6) <= 20 from k = 23.2)."""
    return final + (1e-9 - final) * np.exp(-np.arange(cycles) / 6.0)


def test_decaying_error_holds_from_where_it_settles():
    errors = 1e-9 * np.exp(-np.arange(100) / 8.0)
    held = hold_cycles(errors, TOLERANCE, LIMIT)
    settled = int(np.argmax(errors - errors[-1] <= TOLERANCE))
    assert held == 100 - settled


def test_a_constant_step_is_not_held():
    assert hold_cycles(np.full(100, 1e-9), TOLERANCE, LIMIT) == 0
    assert hold_cycles(np.full(100, -1e-9), TOLERANCE, LIMIT) == 0


def test_a_loop_settling_within_the_static_error_holds():
    assert hold_cycles(settling(40e-12), TOLERANCE, LIMIT) == 56
    assert hold_cycles(-settling(40e-12), TOLERANCE, LIMIT) == 56
    assert hold_cycles(settling(-40e-12), TOLERANCE, LIMIT) == 56


def test_a_loop_settling_beyond_the_static_error_is_not_held():
    assert hold_cycles(settling(200e-12), TOLERANCE, LIMIT) == 0
    assert hold_cycles(settling(-200e-12), TOLERANCE, LIMIT) == 0
    assert hold_cycles(-settling(200e-12), TOLERANCE, LIMIT) == 0


def test_the_static_error_bounds_the_final_value_alone():
    assert hold_cycles(np.full(30, 140e-12), TOLERANCE, LIMIT) == 30
    assert hold_cycles(np.full(30, -140e-12), TOLERANCE, LIMIT) == 30
    assert hold_cycles(np.full(30, 160e-12), TOLERANCE, LIMIT) == 0
    assert hold_cycles(np.full(30, -160e-12), TOLERANCE, LIMIT) == 0


def test_hold_picks_the_last_excursion_in_either_direction():
    errors = np.zeros(50)
    errors[30] = 25e-12
    assert hold_cycles(errors, TOLERANCE, LIMIT) == 19
    errors[30] = -25e-12
    assert hold_cycles(errors, TOLERANCE, LIMIT) == 19
    errors[30], errors[40] = -25e-12, 25e-12
    assert hold_cycles(errors, TOLERANCE, LIMIT) == 9
    errors[40] = 15e-12
    assert hold_cycles(errors, TOLERANCE, LIMIT) == 19


def test_hold_of_no_errors_fails():
    with pytest.raises(WaveError):
        hold_cycles([], TOLERANCE, LIMIT)
    with pytest.raises(WaveError):
        hold_cycles(np.append(settling(40e-12), np.nan), TOLERANCE, LIMIT)
    with pytest.raises(WaveError):
        hold_cycles(np.column_stack([REF, REF]), TOLERANCE, LIMIT)
    with pytest.raises(WaveError):
        hold_cycles(settling(40e-12), TOLERANCE, 0)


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


DIVIDER = np.arange(11) * 20e-9 + 40.6e-9
VCO = np.arange(0, 300e-9, 1e-9) + 0.25e-9


def test_counts_between_divider_edges_ignore_the_phase_step():
    # a reference 1 ns late does not move the divider, so every period reads 20
    assert list(cycle_counts(DIVIDER, VCO, 10)) == [20] * 10
    assert slip_count(DIVIDER, VCO, 20, 10) == 0


def test_a_wrong_ratio_reads_in_every_period():
    assert slip_count(DIVIDER, VCO, 10, 10) == 100
    assert slip_count(DIVIDER, VCO, 21, 10) == 10
    fast = np.arange(0, 300e-9, 20e-9 / 21) + 0.25e-9
    assert list(cycle_counts(DIVIDER, fast, 10)) in ([21] * 10, [20, 21, 21, 21, 21, 21, 21, 21, 21, 22])


def test_one_swallowed_edge_is_caught_whatever_its_partner():
    divider = DIVIDER.copy()
    divider[5:] += 1e-9
    assert list(cycle_counts(divider, VCO, 10)) == [20, 20, 20, 20, 21, 20, 20, 20, 20, 20]
    assert slip_count(divider, VCO, 20, 10) == 1
    divider[7:] -= 1e-9
    assert slip_count(divider, VCO, 20, 10) == 2


def test_counts_need_edges_over_the_periods():
    with pytest.raises(WaveError):
        cycle_counts(DIVIDER, VCO[VCO > 50e-9], 10)
    with pytest.raises(WaveError):
        cycle_counts(DIVIDER, VCO, 11)
    with pytest.raises(WaveError):
        cycle_counts(DIVIDER[::-1], VCO, 10)


def correction_run(error, slope):
    """Ten cycles of a constant phase error and a control voltage ramp of slope V/s."""
    edges = np.arange(10) * 20e-9 + 30e-9
    errors = np.column_stack([edges, np.full(10, error)])
    time = np.linspace(0, 250e-9, 2501)
    return errors, time, 0.5 + slope * time


def test_right_corrections_read_zero_for_a_lagging_and_a_leading_divider():
    assert wrong_corrections(*correction_run(1e-9, 1e5), 200e-12, 10) == 0
    assert wrong_corrections(*correction_run(-1e-9, -1e5), 200e-12, 10) == 0


def test_wrong_corrections_read_every_cycle():
    assert wrong_corrections(*correction_run(1e-9, -1e5), 200e-12, 10) == 10
    assert wrong_corrections(*correction_run(-1e-9, 1e5), 200e-12, 10) == 10


def test_one_wrong_cycle_reads_one():
    errors, time, vctrl = correction_run(1e-9, 0)
    # a pump pulse after each edge, one of them down
    for k, edge in enumerate(errors[:, 0]):
        vctrl = vctrl + np.where(time > edge + 0.5e-9, -2e-3 if k == 3 else 2e-3, 0)
    assert wrong_corrections(errors, time, vctrl, 200e-12, 10) == 1


def test_a_leading_divider_pulse_before_the_reference_edge_still_counts():
    errors, time, vctrl = correction_run(-1e-9, 0)
    for edge in errors[:, 0]:
        vctrl = vctrl + np.where(time > edge - 0.8e-9, -2e-3, 0)
    assert wrong_corrections(errors, time, vctrl, 200e-12, 10) == 0


def test_relaxation_after_the_pulse_is_not_a_correction():
    # each pulse lifts vctrl by 10 mV, which then sinks by 15 mV into c1 before the next edge
    errors, time, vctrl = correction_run(1e-9, 0)
    for edge in errors[:, 0]:
        later = time - edge - 1e-9
        vctrl = vctrl + np.where(later > 0, 10e-3 - 15e-3 * (1 - np.exp(-later / 12e-9)), 0)
    assert wrong_corrections(errors, time, vctrl, 200e-12, 10) == 0
    assert wrong_corrections(errors, time, -vctrl, 200e-12, 10) == 10


def test_errors_within_the_threshold_are_not_counted():
    assert wrong_corrections(*correction_run(150e-12, -1e5), 200e-12, 10) == 0
    assert wrong_corrections(*correction_run(-150e-12, 1e5), 200e-12, 10) == 0
    assert wrong_corrections(*correction_run(250e-12, -1e5), 200e-12, 10) == 10


def test_no_change_is_not_a_correction():
    assert wrong_corrections(*correction_run(1e-9, 0), 200e-12, 10) == 10


def test_corrections_need_the_whole_run():
    errors, time, vctrl = correction_run(1e-9, 1e5)
    with pytest.raises(WaveError):
        wrong_corrections(errors, time[time < 200e-9], vctrl[time < 200e-9], 200e-12, 10)
    with pytest.raises(WaveError):
        wrong_corrections(errors[:5], time, vctrl, 200e-12, 10)
    with pytest.raises(WaveError):
        wrong_corrections(errors[:, 1], time, vctrl, 200e-12, 10)


STEP = 1e-9
RESPONSE = STEP * np.exp(-np.arange(11) / 4.0)


def test_identical_responses_agree():
    assert step_error(RESPONSE, RESPONSE, STEP, 5) == pytest.approx(0, abs=1e-9)


def test_step_error_is_the_rms_share_of_the_step():
    offset = RESPONSE + 0.1 * STEP
    assert step_error(offset, RESPONSE, STEP, 5) == pytest.approx(10)
    assert step_error(RESPONSE, offset, STEP, 5) == pytest.approx(10)
    assert step_error(offset, RESPONSE, -STEP, 5) == pytest.approx(10)


def test_step_error_uses_the_first_five_cycles_after_the_step():
    late = RESPONSE.copy()
    late[6:] += 0.5 * STEP
    assert step_error(late, RESPONSE, STEP, 5) == pytest.approx(0, abs=1e-9)
    early = RESPONSE.copy()
    early[1] += 0.5 * STEP
    assert step_error(early, RESPONSE, STEP, 5) == pytest.approx(100 * 0.5 / np.sqrt(5))


def test_doubled_loop_gain_is_caught():
    doubled = STEP * np.exp(-np.arange(11) / 2.0)
    assert step_error(doubled, RESPONSE, STEP, 5) > 20


def test_step_error_needs_whole_inputs():
    with pytest.raises(WaveError):
        step_error(RESPONSE[:4], RESPONSE, STEP, 5)
    with pytest.raises(WaveError):
        step_error(RESPONSE, np.append(RESPONSE[:5], np.nan), STEP, 5)
    with pytest.raises(WaveError):
        step_error(RESPONSE, RESPONSE, 0, 5)
    with pytest.raises(WaveError):
        step_error(np.column_stack([RESPONSE, RESPONSE]), RESPONSE, STEP, 5)
