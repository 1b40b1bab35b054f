import os
import sys
import threading

import pytest

from benches.ngspice import BenchError, simulate, together


def test_together_returns_results_in_the_order_given():
    assert together(lambda: 3, lambda: "two", lambda: [1]) == [3, "two", [1]]


def test_together_runs_the_jobs_at_once():
    meeting = threading.Barrier(3, timeout=10)
    assert together(*(lambda: meeting.wait() >= 0 for _ in range(3))) == [True] * 3


def test_together_lets_every_job_end_and_raises_the_first_failure_in_order():
    ended = []

    def fails(message):
        def job():
            ended.append(message)
            raise ValueError(message)
        return job

    with pytest.raises(ValueError, match="second"):
        together(lambda: ended.append("first"), fails("second"), fails("third"))
    assert sorted(ended) == ["first", "second", "third"]


def fake_ngspice(folder, monkeypatch, body):
    """A stand-in for ngspice on PATH: a Python script that runs body, for the tests of simulate."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")


def test_simulate_keeps_the_error_stream_out_of_the_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "for k in range(3):\n"
                 "    sys.stdout.write(f'icp_up_{k} = '); sys.stdout.flush()\n"
                 "    sys.stderr.write('Note: trying gmin stepping\\n'); sys.stderr.flush()\n"
                 "    print(f'{k}e-6')")
    log, seconds = simulate(tmp_path, "deck", "* empty\n")
    assert log.splitlines() == ["icp_up_0 = 0e-6", "icp_up_1 = 1e-6", "icp_up_2 = 2e-6"]
    assert (tmp_path / "deck.err").read_text().count("gmin") == 3
    assert seconds >= 0


@pytest.mark.parametrize("stream", ["stdout", "stderr"])
def test_simulate_fails_on_a_failure_in_either_stream(tmp_path, monkeypatch, stream):
    fake_ngspice(tmp_path, monkeypatch, f"print('fine')\nprint('doAnalyses: TRAN:  Timestep too small', file=sys.{stream})")
    with pytest.raises(BenchError, match="Timestep too small"):
        simulate(tmp_path, "deck", "* empty\n")


def test_simulate_fails_on_an_exit_code(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "print('fine')\nraise SystemExit(1)")
    with pytest.raises(BenchError, match="exit code 1"):
        simulate(tmp_path, "deck", "* empty\n")
