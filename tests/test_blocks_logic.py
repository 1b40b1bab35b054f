import math

import pytest

from benches.loop import (BenchError, KVCO_OPENING_CYCLES, KVCO_WINDOW_CYCLES, REFERENCE_PERIOD, TABLE_MV, accepted_window,
                          bringup_printout, fit_suites, longest_lock_us, stepped_starts, suite_corner, suite_failures,
                          window_margin_mv)


def bank(band):
    """Speed of a band against band 0 by the bank's law, c0 = 9.5 units and one unit a band."""
    return 19 / (19 + 2 * band)


def params(vdd, tau=1e-15, curve=lambda band, volts: (0.8e9 + 0.4e9 * volts) * bank(band), taps=None):
    values = {f"preset_v{tap}": level for tap, level in enumerate(taps or (vdd / 3, vdd / 2, 2 * vdd / 3))}
    values["preset_tau_s"] = tau
    for band in range(16):
        for mv in TABLE_MV:
            values[f"f_{band}_{mv}"] = curve(band, mv / 1e3)
    return values


def settled_mean(tap, previous, tau):
    """Mean control voltage over the Kvco window after an exponential move from previous to tap."""
    start = KVCO_OPENING_CYCLES * REFERENCE_PERIOD
    window = KVCO_WINDOW_CYCLES * REFERENCE_PERIOD
    return tap + (previous - tap) * tau / window * (math.exp(-start / tau) - math.exp(-(start + window) / tau))


# accepted window

def test_linear_tables_give_an_eighth_of_the_span_beyond_the_taps():
    low, high = accepted_window(params(1.2))
    assert low == pytest.approx(7 * 1.2 / 24, abs=1e-6)
    assert high == pytest.approx(17 * 1.2 / 24, abs=1e-6)


def test_low_end_below_the_table_is_extended():
    low, high = accepted_window(params(1.14))
    assert low == pytest.approx(0.3325, abs=1e-6)
    assert high == pytest.approx(0.8075, abs=1e-6)


def test_preset_settling_moves_both_counts():
    vdd, tau = 1.2, 40e-9
    count_low = settled_mean(vdd / 3, vdd / 2, tau)
    count_high = settled_mean(2 * vdd / 3, vdd / 3, tau)
    span = count_high - count_low
    low, high = accepted_window(params(vdd, tau))
    assert low == pytest.approx(count_low - span / 8, abs=1e-5)
    assert high == pytest.approx(count_high + span / 8, abs=1e-5)
    assert high < 17 * vdd / 24 - 1e-3


def test_a_bent_band_moves_the_end_it_reaches():
    def bent(odd_band, sign):
        return lambda band, volts: 1.04e9 * bank(band) * (1 + 0.4 * (volts - 0.6)
                                                          + (sign * 0.6 if band == odd_band else 0.0) * (volts - 0.6) ** 2)

    straight = accepted_window(params(1.2))
    for odd_band in (0, 9, 15):
        curved_up = accepted_window(params(1.2, curve=bent(odd_band, 1)))
        curved_down = accepted_window(params(1.2, curve=bent(odd_band, -1)))
        assert curved_up[0] < straight[0] - 1e-3
        assert curved_down[1] > straight[1] + 1e-3


def skewed_bank(error):
    """Each band runs (1 + error band) times as fast as the bank's law gives."""
    return lambda band, volts: (0.8e9 + 0.4e9 * volts) * bank(band) * (1 + error * band)


def test_bank_faster_than_its_law_widens_the_window_through_a_step():
    # a step from band 0 to 1 is kept down to the low count scaled by 19/21, which band 1
    # reaches 1/1.05 below the low tap's 0.96 GHz; a step from 1 to 0 up to 1.05 above 1.12 GHz
    low, high = accepted_window(params(1.2, curve=skewed_bank(0.05)))
    assert low == pytest.approx(0.4 - (0.96 - 0.96 / 1.05) / 0.4, abs=1e-6)
    assert high == pytest.approx(0.8 + (1.12 * 1.05 - 1.12) / 0.4, abs=1e-6)


def test_bank_slower_than_its_law_leaves_the_extension_as_the_ends():
    low, high = accepted_window(params(1.2, curve=skewed_bank(-0.05)))
    assert low == pytest.approx(7 * 1.2 / 24, abs=1e-6)
    assert high == pytest.approx(17 * 1.2 / 24, abs=1e-6)


def test_swapped_taps_fail():
    with pytest.raises(BenchError):
        accepted_window(params(1.2, taps=(0.8, 0.6, 0.4)))


@pytest.mark.parametrize("missing", ["f_7_600", "f_0_350", "f_15_850", "preset_v2", "preset_tau_s"])
def test_missing_entries_fail(missing):
    values = params(1.2)
    del values[missing]
    with pytest.raises(BenchError):
        accepted_window(values)


def test_table_that_falls_fails():
    values = params(1.2)
    values["f_4_725"] = values["f_4_475"]
    with pytest.raises(BenchError):
        accepted_window(values)


# margin

def test_margin_is_the_nearer_end_in_millivolts():
    assert window_margin_mv((0.338, 0.792), (0.3225, 0.85)) == pytest.approx(15.5)
    assert window_margin_mv((0.372, 0.883), (0.35, 0.9025)) == pytest.approx(19.5)


def test_window_reaching_out_is_negative():
    assert window_margin_mv((0.34, 0.80), (0.35, 0.85)) == pytest.approx(-10.0)
    assert window_margin_mv((0.36, 0.86), (0.35, 0.85)) == pytest.approx(-10.0)


def test_swapped_window_ends_fail():
    with pytest.raises(BenchError):
        window_margin_mv((0.79, 0.34), (0.35, 0.85))
    with pytest.raises(BenchError):
        window_margin_mv((0.34, 0.79), (0.85, 0.35))


# logic suites on the fit

SUITES = """# suite, file, options
tt                tests/cases/model_tt.params
slow              tests/cases/model_slow.params
slow_low_gain     tests/cases/model_slow.params  +gain=0.85
tt_short_bands    tests/cases/model_tt.params    +anchor_band=0 +anchor_mv=850 +anchor_hz=0.95e9
"""


def test_suites_of_the_corner_take_the_fit():
    text = fit_suites(SUITES, "slow", "/run/model.params")
    assert text.splitlines() == ["slow /run/model.params", "slow_low_gain /run/model.params +gain=0.85"]
    text = fit_suites(SUITES, "tt", "/run/model.params")
    assert text.splitlines() == ["tt /run/model.params",
                                 "tt_short_bands /run/model.params +anchor_band=0 +anchor_mv=850 +anchor_hz=0.95e9"]


def test_corner_without_suites_fails():
    with pytest.raises(BenchError):
        fit_suites(SUITES, "fast", "/run/model.params")


def test_crossing_corner_takes_its_process():
    assert suite_corner("fast", "ff") == "fast"
    assert suite_corner("slow_cold", "ss") == "slow"
    assert suite_corner("typical_wcs", "tt") == "tt"
    assert suite_corner("slow_fast", "sf") == "tt"
    assert suite_corner("fast_slow", "fs") == "tt"
    with pytest.raises(BenchError):
        suite_corner("skewed", "nokit")
    with pytest.raises(BenchError):
        suite_corner("", "")


def test_failures_are_read():
    text = "PASS S3_tt: byp fell\nFAIL R1_fast_18_scale_0.940: band 10\nPASS cold_start_fast_16: ok\nfailures = 1\n"
    assert suite_failures(text) == (["R1_fast_18_scale_0.940"], 3)
    assert suite_failures("PASS a: x\nfailures = 0\n") == ([], 1)


@pytest.mark.parametrize("text", [
    "PASS a: x\n",
    "PASS a: x\nfailures = 0\nfailures = 0\n",
    "PASS a: x\nFAIL b: y\nfailures = 0\n",
    "failures = 0\n",
    "PASS a: x\nfailures = one\n",
])
def test_garbled_printout_fails(text):
    with pytest.raises(BenchError):
        suite_failures(text)


# longest lock

def test_longest_lock_is_read():
    text = "PASS a: x\nlongest lock: slow N = 20, scale 0.9412, fcal 5.0 ns late\nlongest_lock_us = 18.42\nfailures = 0\n"
    assert longest_lock_us(text) == pytest.approx(18.42)


@pytest.mark.parametrize("text", ["failures = 0\n", "longest_lock_us = \n", "longest_lock_us = 0\n", "longest_lock_us = nan\n",
                                  "longest_lock_us = 15.1\nlongest_lock_us = 18.4\n", "longest_lock_us = 18 us\n"])
def test_missing_or_garbled_longest_lock_fails(text):
    with pytest.raises(BenchError):
        longest_lock_us(text)


def test_stepped_starts_are_read():
    text = "PASS a: x\nlongest_lock_us = 15.51\nstepped_starts = 8\nfailures = 0\n"
    assert stepped_starts(text) == 8
    assert stepped_starts("stepped_starts = 0\n") == 0


@pytest.mark.parametrize("text", ["failures = 0\n", "stepped_starts = \n", "stepped_starts = -1\n", "stepped_starts = 2.5\n",
                                  "stepped_starts = 2\nstepped_starts = 6\n", "stepped_starts = 6 starts\n"])
def test_missing_or_garbled_stepped_starts_fail(text):
    with pytest.raises(BenchError):
        stepped_starts(text)



# bring-up on the fit

BRINGUP = """PASS cold_16_lock: ok, lock 1 cal_done 1 after 706 cycles of waiting (14.12 us)
PASS cold_16_ratio: RATIO reads 16, 16 written
PASS cold_16_band: band 3, COUNT_LOW 251 COUNT_HIGH 278 of band 3 around 16N = 256
PASS cold_16_icp: icp 9, trim law 9, unclamped range 1 to 14
PASS cold_16_cal_error: cal_error 0
PASS ratio_20_lock: ok, lock 1 cal_done 1 after 640 cycles of waiting (12.80 us)
PASS ratio_20_ratio: RATIO reads 20, 20 written
PASS ratio_20_band: band 1, COUNT_LOW 305 COUNT_HIGH 337 of band 1 around 16N = 320
PASS ratio_20_icp: icp 10, trim law 10, unclamped range 1 to 14
PASS ratio_20_cal_error: cal_error 0
PASS ratio_20_band_order: band 1 at N = 20, band 3 at N = 16
PASS ratio_16_lock: ok, lock 1 cal_done 1 after 640 cycles of waiting (12.80 us)
PASS ratio_16_ratio: RATIO reads 16, 16 written
PASS ratio_16_band: band 3, COUNT_LOW 250 COUNT_HIGH 278 of band 3 around 16N = 256
FAIL ratio_16_icp: icp 12, trim law 8, unclamped range 1 to 14
PASS ratio_16_cal_error: cal_error 0
FAIL ratio_16_repeat: band 3 icp 12, cold start band 3 icp 9
PASS power_down: enable 0 lock 0 cal_done 0
failures = 2
"""


def test_bringup_printout_is_read():
    failed, checks, steps = bringup_printout(BRINGUP)
    assert failed == ["ratio_16_icp", "ratio_16_repeat"]
    assert checks == 18
    assert steps == {"cold_16": {"ratio": 16, "band": 3, "icp": 9},
                     "ratio_20": {"ratio": 20, "band": 1, "icp": 10},
                     "ratio_16": {"ratio": 16, "band": 3, "icp": 12}}


@pytest.mark.parametrize("old, new", [
    ("failures = 2", "failures = 1"),
    ("failures = 2", "failures = 3"),
    ("failures = 2\n", ""),
    ("failures = 2", "failures = two"),
    ("PASS ratio_20_band: band 1, COUNT_LOW 305 COUNT_HIGH 337 of band 1 around 16N = 320\n", ""),
    ("PASS cold_16_icp: icp 9, trim law 9, unclamped range 1 to 14\n", ""),
    ("icp 9, trim law 9,", "icp nine, trim law 9,"),
    ("icp 9, trim law 9,", "icp 9 trim law 9,"),
    ("icp 10, trim law 10,", "icp 16, trim law 10,"),
    ("band 1, COUNT_LOW 305", "band 1 COUNT_LOW 305"),
    ("band 1, COUNT_LOW 305", "band 17, COUNT_LOW 305"),
    ("PASS power_down", "PASS cold_16_icp: icp 9, trim law 9, unclamped range 1 to 14\nPASS power_down"),
])
def test_garbled_bringup_printout_fails(old, new):
    assert old in BRINGUP
    with pytest.raises(BenchError):
        bringup_printout(BRINGUP.replace(old, new))


def test_bringup_without_a_step_fails():
    text = "\n".join(line for line in BRINGUP.splitlines() if "ratio_20_" not in line)
    assert suite_failures(text, "the bring-up") == (["ratio_16_icp", "ratio_16_repeat"], 12)
    with pytest.raises(BenchError):
        bringup_printout(text)
