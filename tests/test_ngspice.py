import sys
import tempfile
import threading

import pytest

from benches.ngspice import counted_run, together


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


@pytest.mark.parametrize("code", [0, 3])
def test_counted_run_gives_the_exit_code_and_the_output(code):
    with tempfile.TemporaryFile("w+") as out:
        exit_code, seconds = counted_run([sys.executable, "-c", f"print('said'); raise SystemExit({code})"], None, out)
        out.seek(0)
        assert out.read().strip() == "said"
    assert exit_code == code
    assert seconds >= 0


def test_counted_run_of_a_missing_program_fails():
    with tempfile.TemporaryFile("w+") as out, pytest.raises(FileNotFoundError):
        counted_run(["no-such-program-here"], None, out)
