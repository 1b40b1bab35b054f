import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.duty import duty_cycles, duty_of_wave, read_runs, read_supply, worst_error
from measure.waves import WaveError

CASES = Path(__file__).parent / "cases"
POST = Path(__file__).resolve().parents[1] / "benches" / "post.py"


def clock(period, duty, cycles=20, delay=0.3e-9, ramp=40e-12, step=5e-12, vdd=1.2):
    """A 0 to vdd clock with linear edges, the high time duty of the period, first rise centred at delay."""
    time = np.arange(0, delay + cycles * period, step)
    phase = np.mod(time - delay + ramp / 2, period)
    high = np.clip(phase / ramp, 0, 1) - np.clip((phase - duty * period) / ramp, 0, 1)
    return time, vdd * high


LOG = "supply_v = 1.2\nband_800 = 8\nfreq_mhz_800 = 801.2\nband_1000 = 5\nfreq_mhz_1000 = 997.6\n"


def bench_folder(tmp_path, log=LOG, tables=(800, 1000)):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    for megahertz in tables:
        shutil.copy(CASES / f"duty_clock_{megahertz}.txt", tmp_path / f"clock_{megahertz}.txt")
    return tmp_path


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST), "clock"], env=environment, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values


# known clocks

@pytest.mark.parametrize("duty", [0.5, 0.37, 0.618])
def test_known_duty(duty):
    time, value = clock(1e-9, duty)
    found = duty_of_wave(time, value, 0.6)
    assert found.size >= 18
    assert found == pytest.approx(100 * duty, abs=0.1)


def test_forty_and_sixty_percent_are_both_ten_off():
    for duty in (0.4, 0.6):
        time, value = clock(1.25e-9, duty)
        assert worst_error({800: duty_of_wave(time, value, 0.6)}) == pytest.approx(10, abs=0.1)


def test_high_time_is_measured_from_the_rise():
    time, value = clock(1e-9, 0.4)
    assert np.mean(duty_of_wave(time, value, 0.6)) == pytest.approx(40, abs=0.1)
    assert np.mean(duty_of_wave(time, 1.2 - value, 0.6)) == pytest.approx(60, abs=0.1)


def test_swapped_edge_lists_give_the_low_time():
    rises = np.arange(10) * 1e-9
    falls = rises + 0.4e-9
    assert duty_cycles(rises, falls) == pytest.approx(40)
    assert duty_cycles(falls, rises) == pytest.approx(60)


def test_edges_that_do_not_alternate_fail():
    rises = np.arange(10) * 1e-9
    with pytest.raises(WaveError):
        duty_cycles(rises, np.delete(rises + 0.4e-9, 3))


def test_the_threshold_is_half_the_supply():
    time, value = clock(1e-9, 0.5, ramp=200e-12)
    skewed = np.where(value > 0.6, 0.6 + 2 * (value - 0.6), value)
    assert np.mean(duty_of_wave(time, skewed, 0.6)) == pytest.approx(50, abs=0.1)
    assert np.mean(duty_of_wave(time, skewed, 0.9)) < 48


# worst over cycles and frequencies

@pytest.mark.parametrize("low, high, worst", [(48.5, 52.0, 2.0), (52.0, 48.5, 2.0), (46.0, 50.5, 4.0), (50.5, 46.0, 4.0)])
def test_worst_of_two_frequencies_in_either_order(low, high, worst):
    duties = {800: [50.0, low, 50.2], 1000: [49.9, high, 50.0]}
    assert worst_error(duties) == pytest.approx(worst)
    assert worst_error(dict(reversed(duties.items()))) == pytest.approx(worst)


def test_one_bad_cycle_sets_the_error():
    assert worst_error({800: [50.0] * 10 + [53.5] + [50.0] * 5}) == pytest.approx(3.5)


# bad inputs

def test_too_few_cycles_fail():
    time, value = clock(1e-9, 0.5, cycles=5)
    with pytest.raises(WaveError):
        duty_of_wave(time, value, 0.6)


def test_a_flat_signal_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(WaveError):
        duty_of_wave(time, np.full_like(time, 1.2), 0.6)


@pytest.mark.parametrize("duties", [{}, {800: [50.0] * 10, 1000: []}])
def test_no_cycle_fails(duties):
    with pytest.raises(WaveError):
        worst_error(duties)


@pytest.mark.parametrize("text", ["", "supply_v = 1.2x\n", "supply_v = 0\n", "supply_v = 1.2\nsupply_v = 1.2\n"])
def test_missing_or_garbled_supply_fails(text):
    with pytest.raises(WaveError):
        read_supply(text)


def test_garbled_table_fails(tmp_path):
    folder = bench_folder(tmp_path)
    lines = (folder / "clock_1000.txt").read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    (folder / "clock_1000.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        read_runs(folder, LOG)


# post script

def test_post_prints_the_cases_figures(tmp_path):
    code, found = post(bench_folder(tmp_path))
    assert code == 0
    assert found["duty_error_pct"] == pytest.approx(2.5, abs=0.05)
    assert found["duty_800_pct"] == pytest.approx(48.0, abs=0.05)
    assert found["duty_1000_pct"] == pytest.approx(52.5, abs=0.05)
    assert found["d2c_duty_error_pct"] == pytest.approx(1.0, abs=0.05)
    assert found["tree_duty_1000_pct"] == pytest.approx(49.5, abs=0.05)


def test_the_cases_read_directly(tmp_path):
    duties = read_runs(bench_folder(tmp_path), LOG)
    assert worst_error(duties) == pytest.approx(2.5, abs=0.05)
    assert len(duties[800]) >= 16 and len(duties[1000]) >= 16


@pytest.mark.parametrize("line, replacement", [
    ("freq_mhz_1000 = 997.6", "freq_mhz_1000 = 1060"),
    ("freq_mhz_800 = 801.2", "freq_mhz_800 = 400.6"),
    ("freq_mhz_800 = 801.2", "freq_mhz_800 = nan?"),
    ("freq_mhz_800 = 801.2", "freq_mhz_800 = nan"),
    ("freq_mhz_1000 = 997.6\n", ""),
])
def test_a_run_off_its_frequency_or_without_one_fails(tmp_path, line, replacement):
    with pytest.raises(WaveError):
        read_runs(bench_folder(tmp_path), LOG.replace(line, replacement))


def test_post_fails_without_a_table(tmp_path):
    code, found = post(bench_folder(tmp_path, tables=(800,)))
    assert code != 0
    assert "duty_error_pct" not in found


def test_post_fails_without_a_log(tmp_path):
    code, found = post(bench_folder(tmp_path, log=None))
    assert code != 0
    assert not found
