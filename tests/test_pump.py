import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.pump import bench_figures, figures, read_segments, window
from measure.waves import WaveError

EARLY, LATE = -150e-12, 150e-12
# window ends and middle at tt
LEVELS = (0.34, 0.60, 0.86)
POST = Path(__file__).resolve().parents[1] / "benches" / "post.py"
CASES = Path(__file__).resolve().parent / "cases"


def pump(lag, current=84e-6, early=EARLY, late=LATE):
    """A linear pump whose charge drawn from the filter is zero with fdiv lagging by lag."""
    return {
        "probe_charge_early": current * (lag - early),
        "probe_charge_late": current * (lag - late),
        "fdiv_lag_early": early,
        "fdiv_lag_late": late,
        "idle_offset": 0.0,
        "control_level": 0.60,
    }


def leveled(segments):
    """Copies of the segments, each at the low end, middle or high end of the window by its position."""
    return [dict(segment, control_level=LEVELS[index % 3]) for index, segment in enumerate(segments)]


def lines(segments):
    return "\n".join(f"{kind}_{index} = {value:.9e}" for index, segment in enumerate(segments) for kind, value in segment.items())


def post(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST), "pump"], env=environment, capture_output=True, text=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in values.items()}


def test_known_lag_and_current():
    segments = leveled([pump(0.0)] * 48)
    segments[3 * 6 + 1] = dict(pump(40e-12, current=60e-6), control_level=0.60)
    found = bench_figures(read_segments(lines(segments)))
    assert found["spe_6_middle"] == pytest.approx(40.0)
    assert found["icp_6_middle"] == pytest.approx(60.0)
    assert found["spe_6_low"] == pytest.approx(0.0, abs=1e-9)
    assert found["spe_max_ps"] == pytest.approx(40.0)


def test_weak_pump_reads_the_same_phase_error():
    nominal = bench_figures(leveled([pump(-70e-12)] * 48))
    weak = bench_figures(leveled([pump(-70e-12, current=0.86 * 84e-6)] * 48))
    assert weak["spe_15_high"] == pytest.approx(nominal["spe_15_high"])
    assert weak["spe_15_high"] == pytest.approx(-70.0)
    assert weak["icp_15_high"] == pytest.approx(0.86 * 84.0)


def test_charge_leaving_the_filter_means_fdiv_lags():
    segment = pump(0.0)
    segment["probe_charge_early"] += 4.2e-15
    segment["probe_charge_late"] += 4.2e-15
    found = bench_figures(leveled([segment] * 48))
    assert found["spe_0_low"] == pytest.approx(50.0)


def test_measured_lags_shift_the_crossing():
    found = bench_figures(leveled([pump(25e-12, early=-140e-12, late=160e-12)] * 48))
    assert found["spe_9_middle"] == pytest.approx(25.0)


@pytest.mark.parametrize("first, second", [(2e-3, -5e-3), (-5e-3, 2e-3)])
def test_worst_idle_error_in_either_order(first, second):
    segments = leveled([pump(0.0)] * 48)
    segments[5]["idle_offset"], segments[40]["idle_offset"] = first, second
    found = bench_figures(read_segments(lines(segments)))
    assert found["idle_error_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [(30e-12, -90e-12), (-90e-12, 30e-12)])
def test_worst_phase_error_in_either_order(first, second):
    segments = leveled([pump(0.0)] * 48)
    segments[0], segments[47] = pump(first, current=48e-6), pump(second, current=138e-6)
    segments[0]["control_level"], segments[47]["control_level"] = LEVELS[0], LEVELS[2]
    found = bench_figures(read_segments(lines(segments)))
    assert found["spe_max_ps"] == pytest.approx(90.0)


def test_window_ends_at_the_slow_supply():
    segments = [dict(pump(0.0), control_level=level) for _ in range(16) for level in (0.3225, 0.60, 0.9025)]
    found = window(segments)
    assert found["window_low_mv"] == pytest.approx(322.5)
    assert found["window_high_mv"] == pytest.approx(902.5)


@pytest.mark.parametrize("first, second", [(0.338, 0.341), (0.341, 0.338)])
def test_window_takes_the_least_reach_in_either_order(first, second):
    segments = leveled([pump(0.0)] * 48)
    segments[3]["control_level"], segments[45]["control_level"] = first, second
    segments[5]["control_level"], segments[47]["control_level"] = 0.853 + first - 0.338, 0.853 + second - 0.338
    found = window(segments)
    assert found["window_low_mv"] == pytest.approx(341.0)
    assert found["window_high_mv"] == pytest.approx(853.0)


def test_levels_out_of_order_fail():
    segments = leveled([pump(0.0)] * 48)
    segments[21]["control_level"], segments[23]["control_level"] = LEVELS[2], LEVELS[0]
    with pytest.raises(WaveError):
        window(segments)


def test_swapped_charges_fail():
    segment = pump(0.0)
    segment["probe_charge_early"], segment["probe_charge_late"] = segment["probe_charge_late"], segment["probe_charge_early"]
    with pytest.raises(WaveError):
        bench_figures(leveled([segment] * 48))


def test_equal_lags_fail():
    with pytest.raises(WaveError):
        bench_figures(leveled([pump(0.0, early=10e-12, late=10e-12)] * 48))


def test_missing_segment_fails():
    text = lines(leveled([pump(0.0)] * 48)).replace("fdiv_lag_late_17 =", "fdiv_lag_late_x =")
    with pytest.raises(WaveError):
        read_segments(text)


@pytest.mark.parametrize("garbled", ["nan?", "nan", "", "1.0e-15x"])
def test_garbled_value_fails(garbled):
    text = lines(leveled([pump(0.0)] * 48)).replace("idle_offset_3 = 0.000000000e+00", f"idle_offset_3 = {garbled}")
    with pytest.raises(WaveError):
        read_segments(text)


def test_short_list_fails():
    with pytest.raises(WaveError):
        bench_figures(leveled([pump(0.0)] * 47))


def test_slow_corner_run_reaches_its_window():
    found = bench_figures(read_segments((CASES / "pump_slow_sample_1.log").read_text()))
    assert found["window_low_mv"] == pytest.approx(322.5, abs=1.0)
    assert found["window_high_mv"] == pytest.approx(850.0, abs=1.0)
    assert found["spe_max_ps"] == pytest.approx(46.68, abs=0.01)
    assert found["spe_max_ps"] == pytest.approx(abs(found["spe_15_high"]))


def test_post_reads_the_window(tmp_path):
    code, found = post(tmp_path, lines(leveled([pump(12e-12)] * 48)) + "\n")
    assert code == 0
    assert found["spe_max_ps"] == pytest.approx(12.0)
    assert found["window_low_mv"] == pytest.approx(340.0)
    assert found["window_high_mv"] == pytest.approx(860.0)


def test_post_without_control_levels_fails(tmp_path):
    text = "\n".join(line for line in lines(leveled([pump(0.0)] * 48)).splitlines() if not line.startswith("control_level_30 "))
    code, found = post(tmp_path, text)
    assert code != 0
    assert found == {}
