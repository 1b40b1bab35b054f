import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN = ROOT / "sw" / "run.sh"
CHECK = re.compile(r"^(PASS|FAIL) (\w+): (.*)$")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("bringup")


def bringup(folder, params):
    """Runs the make target's script; returns its exit code, {check: (passed, detail)} and failures."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([str(RUN), str(params)], cwd=ROOT, env=env, capture_output=True, text=True)
    lines = done.stdout.splitlines()
    checks = {}
    for line in lines[:-1]:
        found = CHECK.match(line)
        assert found, f"unparsed line {line!r}"
        checks[found[2]] = (found[1] == "PASS", found[3])
    last = re.fullmatch(r"failures = (\d+)", lines[-1]) if lines else None
    return done.returncode, checks, int(last[1]) if last else None


def test_typed_tt_brings_up(folder):
    code, checks, failures = bringup(folder, CASES / "model_tt.params")
    assert code == 0
    assert failures == 0
    assert len(checks) == 18 and all(passed for passed, _ in checks.values())

    # Band and pump code of the bring-up run at tt: 8 and 8 at N = 16, 4 and 7 at N = 20. The
    # return to N = 16 counts a span of 31 against the cold start's 30, and its quotient
    # crosses the rounding edge from code 8 to 7, which the repeat check accepts.
    assert checks["cold_16_band"][1].startswith("band 8, COUNT_LOW 238 COUNT_HIGH 268 ")
    assert checks["cold_16_icp"][1].startswith("icp 8,")
    assert checks["ratio_20_band"][1].startswith("band 4,")
    assert checks["ratio_20_icp"][1].startswith("icp 7,")
    assert checks["ratio_16_band"][1].startswith("band 8, COUNT_LOW 238 COUNT_HIGH 269 ")
    assert checks["ratio_16_repeat"][1] == "band 8 icp 7, cold start band 8 icp 8"


def test_unreachable_ratio_is_named(folder):
    code, checks, failures = bringup(folder, CASES / "bringup_short_bands.params")
    assert code == 0
    failed = {name for name, (passed, _) in checks.items() if not passed}
    assert failures == len(failed) > 0
    assert {"ratio_20_lock", "ratio_20_cal_error", "ratio_20_band"} <= failed
    assert checks["ratio_20_lock"][1].startswith("cal_error, lock 0")
    assert not any(name.startswith(("cold_16", "ratio_16")) for name in failed)


def test_missing_params_fail(folder):
    code, checks, failures = bringup(folder, CASES / "absent.params")
    assert code != 0
    assert failures is None and not checks


def test_garbled_params_fail(folder, tmp_path):
    text = (CASES / "model_tt.params").read_text()
    garbled = tmp_path / "garbled.params"
    garbled.write_text(re.sub(r"(?m)^filter_r = .*$", "filter_r = 12k3", text))
    code, checks, failures = bringup(folder, garbled)
    assert code != 0
    assert failures is None
