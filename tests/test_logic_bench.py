import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "logic_bench.sh"


# one run folder for the module, so that the bench is compiled once
@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("logic_bench")


def logic_bench(folder, lines, run_folder):
    suites = folder / "suites.txt"
    suites.write_text("".join(line + "\n" for line in lines))
    env = dict(os.environ, SIGNOFF_DIR=str(run_folder), LOGIC_JOBS="2")
    return subprocess.run([str(BENCH), str(suites)], cwd=ROOT, env=env, capture_output=True, text=True)


def test_suite_that_locks_prints_its_checks_and_longest_lock(tmp_path, run_folder):
    done = logic_bench(tmp_path, [f"slow_band0_edge {CASES / 'model_slow.params'} +anchor_band=0 +anchor_mv=725 +anchor_hz=1.0e9"], run_folder)
    lines = done.stdout.splitlines()
    assert done.returncode == 0, done.stderr
    assert lines[0].startswith("PASS cold_start_slow_band0_edge_20:")
    assert lines[1].startswith("longest lock: slow_band0_edge ")
    longest = float(lines[2].removeprefix("longest_lock_us = "))
    assert 10.0 < longest < 20.0
    assert lines[3:] == ["stepped_starts = 0", "failures = 0"]


def test_unknown_suite_stops_the_bench(tmp_path, run_folder):
    done = logic_bench(tmp_path, [f"slow_band0_edge {CASES / 'model_slow.params'} +anchor_band=0 +anchor_mv=725 +anchor_hz=1.0e9",
                                  f"nosuite {CASES / 'model_tt.params'}"], run_folder)
    assert done.returncode != 0
    assert "suite nosuite stopped" in done.stderr
    assert "failures = " not in done.stdout


def test_missing_parameter_file_stops_the_bench(tmp_path, run_folder):
    done = logic_bench(tmp_path, [f"tt_short_bands {tmp_path / 'none.params'} +anchor_band=0 +anchor_mv=850 +anchor_hz=0.95e9"], run_folder)
    assert done.returncode != 0
    assert "failures = " not in done.stdout


def test_suites_without_lock_fail(tmp_path, run_folder):
    done = logic_bench(tmp_path, [f"tt_short_bands {CASES / 'model_tt.params'} +anchor_band=0 +anchor_mv=850 +anchor_hz=0.95e9"], run_folder)
    assert done.returncode != 0
    assert "no suite reached lock" in done.stderr


def test_empty_suites_file_fails(tmp_path, run_folder):
    done = logic_bench(tmp_path, ["# nothing"], run_folder)
    assert done.returncode != 0
    assert "names no suite" in done.stderr
