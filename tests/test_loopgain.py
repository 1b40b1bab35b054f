import math

import numpy as np
import pytest

from model.loopgain import REFERENCE_HZ, LoopError, loop_figures, open_loop, oscillator_gain

R, C1, B = 12.3e3, 41e-12, 40.0
C2 = C1 / (B - 1)
CT = C1 + C2
KVCO = 300e6
RATIO = 20
BEST_W = math.sqrt(B) / (R * C1)
BEST_PM = math.degrees(math.atan((B - 1) / (2 * math.sqrt(B))))
SAMPLING_DEG = 360 * BEST_W / (2 * math.pi) / (2 * REFERENCE_HZ)


def parameters(icp=84e-6, kvco=KVCO, pole=1e15, pfd_delay=0.0, div_delay=0.0, slopes=None):
    """Every band on the same table; slopes (Hz/V) per segment default to kvco."""
    slopes = slopes or [kvco] * 4
    params = {"vdd": 1.2, "filter_r": R, "filter_c1": C1, "filter_c2": C2, "v2i_pole_hz": pole,
              "pfd_delay_s": pfd_delay, "div_delay_s": div_delay}
    for code in range(16):
        params[f"icp_up_{code}"] = icp
        params[f"icp_dn_{code}"] = icp
    for band in range(16):
        hz = 900e6 - 20e6 * band
        for k, mv in enumerate((350, 475, 600, 725, 850)):
            params[f"f_{band}_{mv}"] = hz
            if k < 4:
                hz += slopes[k] * 0.125
    return params


def icp_for(w, kvco=KVCO):
    """Icp that puts the crossover at w: |G| = Icp Kvco sqrt(b) / (N w^2 Ct) where w R C1 = sqrt(b)."""
    return RATIO * w**2 * CT / (kvco * math.sqrt(B))


def crossover_by_cubic(icp, kvco=KVCO):
    """|G(w)| = 1 without pole or delay is a x^2 (1 + x tp^2) = 1 + x tz^2 in x = w^2, a = (N Ct / (Icp Kvco))^2."""
    a = (RATIO * CT / (icp * kvco)) ** 2
    tz, tp = R * C1, R * C1 * C2 / CT
    roots = np.roots([a * tp**2, a, -tz**2, -1])
    real = [root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0]
    assert len(real) == 1
    return math.sqrt(real[0]) / (2 * math.pi)


def test_peak_margin_of_the_second_order_filter():
    params = parameters(icp=icp_for(BEST_W))
    figures = loop_figures(params, 3, 6, RATIO, 0.6)
    assert figures["fc_hz"] == pytest.approx(BEST_W / (2 * math.pi), rel=1e-6)
    assert BEST_PM == pytest.approx(72.03, abs=0.01)
    # the sampling delay is the only delay here
    assert figures["pm_deg"] == pytest.approx(BEST_PM - SAMPLING_DEG, abs=1e-6)
    gain = open_loop(params, 3, 6, RATIO, 0.6, [figures["fc_hz"]])[0]
    undelayed = gain * np.exp(2j * np.pi * figures["fc_hz"] / (2 * REFERENCE_HZ))
    assert abs(gain) == pytest.approx(1, rel=1e-9)
    assert math.degrees(np.angle(-undelayed)) == pytest.approx(BEST_PM, abs=1e-6)


def test_filter_phase_is_lower_either_side_of_the_peak():
    for factor in (0.5, 2.0):
        other = loop_figures(parameters(icp=icp_for(BEST_W) * factor), 3, 6, RATIO, 0.6)
        phase = math.degrees(math.atan(2 * math.pi * other["fc_hz"] * R * C1) - math.atan(2 * math.pi * other["fc_hz"] * R * C1 / B))
        assert other["pm_deg"] == pytest.approx(phase - 360 * other["fc_hz"] / (2 * REFERENCE_HZ), abs=1e-6)
        assert phase < BEST_PM - 3


def test_sampling_delay_takes_its_share_of_phase():
    params = parameters(icp=icp_for(2 * math.pi * 2e6))
    plain = loop_figures(params, 3, 6, RATIO, 0.6)
    gain = open_loop(params, 3, 6, RATIO, 0.6, [plain["fc_hz"]])[0]
    lag = math.degrees(np.angle(gain * np.exp(2j * np.pi * plain["fc_hz"] / (2 * REFERENCE_HZ)) / gain))
    assert lag == pytest.approx(360 * plain["fc_hz"] / (2 * REFERENCE_HZ), abs=1e-9)
    assert lag == pytest.approx(7.2, rel=0.05)


def test_detector_and_divider_delays_add_to_the_lag():
    plain = loop_figures(parameters(icp=icp_for(2 * math.pi * 2e6)), 3, 6, RATIO, 0.6)
    delayed = loop_figures(parameters(icp=icp_for(2 * math.pi * 2e6), pfd_delay=1e-9, div_delay=2e-9), 3, 6, RATIO, 0.6)
    assert delayed["fc_hz"] == pytest.approx(plain["fc_hz"], rel=1e-9)
    assert plain["pm_deg"] - delayed["pm_deg"] == pytest.approx(360 * plain["fc_hz"] * 3e-9, abs=1e-6)


def test_v2i_pole_lags_and_lowers_the_gain():
    plain = loop_figures(parameters(icp=icp_for(2 * math.pi * 2e6)), 3, 6, RATIO, 0.6)
    slowed = loop_figures(parameters(icp=icp_for(2 * math.pi * 2e6), pole=10e6), 3, 6, RATIO, 0.6)
    assert slowed["fc_hz"] < plain["fc_hz"]
    expected = math.degrees(math.atan(slowed["fc_hz"] / 10e6))
    phase = math.degrees(math.atan(2 * math.pi * slowed["fc_hz"] * R * C1) - math.atan(2 * math.pi * slowed["fc_hz"] * R * C1 / B))
    assert slowed["pm_deg"] == pytest.approx(phase - expected - 360 * slowed["fc_hz"] / (2 * REFERENCE_HZ), abs=1e-6)


def test_doubling_the_pump_current_moves_fc_as_the_cubic_says():
    icp = icp_for(2 * math.pi * 2e6)
    single = loop_figures(parameters(icp=icp), 3, 6, RATIO, 0.6)["fc_hz"]
    double = loop_figures(parameters(icp=2 * icp), 3, 6, RATIO, 0.6)["fc_hz"]
    assert single == pytest.approx(crossover_by_cubic(icp), rel=1e-6)
    assert double == pytest.approx(crossover_by_cubic(2 * icp), rel=1e-6)
    # well above the zero, fc follows Icp R Kvco C1 / (2 pi N Ct)
    assert 1.8 < double / single < 2.0
    assert single == pytest.approx(icp * R * KVCO * C1 / (2 * math.pi * RATIO * CT), rel=0.1)


def test_icp_is_the_mean_of_up_and_down():
    params = parameters()
    params["icp_up_6"], params["icp_dn_6"] = 80e-6, 100e-6
    assert loop_figures(params, 3, 6, RATIO, 0.6)["icp_a"] == pytest.approx(90e-6)
    params["icp_up_6"], params["icp_dn_6"] = 100e-6, 80e-6
    assert loop_figures(params, 3, 6, RATIO, 0.6)["icp_a"] == pytest.approx(90e-6)


def test_ratio_divides_the_gain():
    params = parameters()
    g16 = open_loop(params, 3, 6, 16, 0.6, [1e6])[0]
    g20 = open_loop(params, 3, 6, 20, 0.6, [1e6])[0]
    assert g16 / g20 == pytest.approx(20 / 16)


@pytest.mark.parametrize("slopes", [[400e6, 240e6, 160e6, 80e6], [80e6, 160e6, 240e6, 400e6]])
def test_kvco_comes_from_the_segment_under_vctrl(slopes):
    params = parameters(slopes=slopes)
    assert oscillator_gain(params, 5, 0.35) == pytest.approx(slopes[0])
    assert oscillator_gain(params, 5, 0.40) == pytest.approx(slopes[0])
    assert oscillator_gain(params, 5, 0.475) == pytest.approx(slopes[1])
    assert oscillator_gain(params, 5, 0.70) == pytest.approx(slopes[2])
    assert oscillator_gain(params, 5, 0.80) == pytest.approx(slopes[3])
    assert oscillator_gain(params, 5, 0.85) == pytest.approx(slopes[3])
    assert oscillator_gain(params, 5, 0.30) == pytest.approx(slopes[0])
    assert oscillator_gain(params, 5, 0.90) == pytest.approx(slopes[3])
    assert loop_figures(params, 5, 6, RATIO, 0.85)["kvco_hz_v"] == pytest.approx(slopes[3])


def test_kvco_reads_the_band_asked_for():
    params = parameters()
    params["f_9_850"] += 10e6
    assert oscillator_gain(params, 9, 0.8) == pytest.approx(KVCO + 80e6)
    assert oscillator_gain(params, 8, 0.8) == pytest.approx(KVCO)


@pytest.mark.parametrize("change", [
    {"filter_r": None}, {"vdd": None}, {"filter_c2": "1p"}, {"filter_c1": float("nan")}, {"filter_r": -12e3},
    {"icp_up_6": 0.0}, {"v2i_pole_hz": None}, {"pfd_delay_s": -1e-9}, {"f_3_600": 1e9},
])
def test_garbled_parameters_fail(change):
    params = parameters()
    for name, value in change.items():
        if value is None:
            del params[name]
        else:
            params[name] = value
    with pytest.raises(LoopError):
        loop_figures(params, 3, 6, RATIO, 0.6)


@pytest.mark.parametrize("band, code, ratio, vctrl", [(16, 6, 20, 0.6), (3, 16, 20, 0.6), (3, 6, 15, 0.6), (3, 6, 20, -0.1), (3, 6, 20, 1.3), (3, 6, 20, "x")])
def test_operating_points_outside_the_tables_fail(band, code, ratio, vctrl):
    with pytest.raises(LoopError):
        loop_figures(parameters(), band, code, ratio, vctrl)


def test_a_gain_that_never_crosses_fails():
    with pytest.raises(LoopError):
        loop_figures(parameters(icp=1e-15), 3, 6, RATIO, 0.6)
