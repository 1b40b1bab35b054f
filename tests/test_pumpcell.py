import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure.pump import CHARGE_KINDS, figures, read_segments
from measure.waves import WaveError
from test_pump import EARLY, LATE, pump

POST = Path(__file__).resolve().parents[1] / "benches" / "post.py"


def cell(lag, current=84e-6, early=EARLY, late=LATE):
    """Charges of a linear pump that draws no net charge when up is wider than dn by lag, without the idle offset."""
    return {kind: value for kind, value in pump(lag, current, early, late).items() if kind in CHARGE_KINDS}


def log(segments):
    lines = ["detector_reset_ps = 245.1"]
    lines += [f"{kind}_{index} = {value:.9e}" for index, segment in enumerate(segments) for kind, value in segment.items()]
    return "\n".join(lines) + "\n"


def post(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST), "pumpcell"], env=environment, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values


def test_known_crossing_and_current(tmp_path):
    segments = [cell(0.0)] * 48
    segments[3 * 9 + 2] = cell(-40e-12, current=60e-6)
    code, found = post(tmp_path, log(segments))
    assert code == 0
    assert found["spe_9_850"] == pytest.approx(-40.0)
    assert found["icp_9_850"] == pytest.approx(60.0)
    assert found["spe_9_600"] == pytest.approx(0.0, abs=1e-6)
    assert found["spe_max_ps"] == pytest.approx(40.0)
    assert not any(name.startswith("idle") for name in found)


def test_charge_leaving_the_filter_reads_as_fdiv_lagging():
    segment = cell(0.0)
    segment["probe_charge_early"] += 4.2e-15
    segment["probe_charge_late"] += 4.2e-15
    found = figures(read_segments(log([segment] * 48), CHARGE_KINDS), idle=False)
    assert found["spe_0_350"] == pytest.approx(50.0)
    assert found["icp_0_350"] == pytest.approx(84.0)


def test_measured_widths_move_the_crossing():
    found = figures([cell(20e-12, early=-130e-12, late=170e-12)] * 48, idle=False)
    assert found["spe_15_350"] == pytest.approx(20.0)


@pytest.mark.parametrize("first, second", [(35e-12, -110e-12), (-110e-12, 35e-12)])
def test_worst_in_either_order(tmp_path, first, second):
    segments = [cell(0.0)] * 48
    segments[1], segments[46] = cell(first, current=50e-6), cell(second, current=130e-6)
    code, found = post(tmp_path, log(segments))
    assert code == 0
    assert found["spe_max_ps"] == pytest.approx(110.0)


def test_swapped_lags_fail():
    segment = cell(0.0)
    segment["fdiv_lag_early"], segment["fdiv_lag_late"] = segment["fdiv_lag_late"], segment["fdiv_lag_early"]
    with pytest.raises(WaveError):
        figures([segment] * 48, idle=False)


def test_missing_charge_fails(tmp_path):
    text = log([cell(0.0)] * 48).replace("probe_charge_late_30 =", "probe_charge_late_x =")
    code, found = post(tmp_path, text)
    assert code != 0
    assert "spe_max_ps" not in found


@pytest.mark.parametrize("garbled", ["nan", "inf", "", "3.1e-15q"])
def test_garbled_charge_fails(tmp_path, garbled):
    text = re.sub(r"(?m)^probe_charge_early_7 = .*$", f"probe_charge_early_7 = {garbled}", log([cell(0.0)] * 48))
    code, _ = post(tmp_path, text)
    assert code != 0


def test_missing_log_fails(tmp_path):
    code, found = post(tmp_path, None)
    assert code != 0
    assert found == {}


def test_the_loop_bench_still_needs_its_idle_offsets():
    with pytest.raises(WaveError):
        read_segments(log([cell(0.0)] * 48))
