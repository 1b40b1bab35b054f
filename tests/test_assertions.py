import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "assertions_tb.sv"
CONTROL = ROOT / "rtl" / "pll_ctrl.sv"


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    program = tmp_path_factory.mktemp("assertions") / "assertions_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-gassertions", "-s", "assertions_tb", "-o", str(program),
                           str(BENCH), str(CONTROL)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return program


def simulate(program, case):
    done = subprocess.run(["vvp", "-n", str(program), f"+case={case}"], capture_output=True, text=True,
                          timeout=60)
    return done.returncode, done.stdout + done.stderr


def test_legal_traffic_and_a_failed_calibration_pass(program):
    code, output = simulate(program, "legal")
    assert code == 0, output
    assert "DONE legal" in output
    assert "FATAL" not in output


def test_band_step_toward_the_target_passes(program):
    code, output = simulate(program, "band_step")
    assert code == 0, output
    assert "DONE band_step" in output
    assert "FATAL" not in output


@pytest.mark.parametrize("case, assertion", [
    ("unknown_ratio", "pslverr_bad_ratio"),
    ("lock_forced", "lock_closed_loop"),
    ("ratio_forced", "ratio_range"),
    ("band_step_swapped", "band_step_toward_target"),
])
def test_broken_invariant_stops_the_simulation(program, case, assertion):
    code, output = simulate(program, case)
    assert code != 0
    assert f"FATAL: {CONTROL}:" in output
    assert f"{assertion}:" in output
    assert f"DONE {case}" not in output


def test_unknown_case_fails(program):
    code, output = simulate(program, "absent")
    assert code != 0
    assert "unknown case absent" in output
