import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from model.run import ModelError, cold_start, counted_run, parse_figures, step_response

CASES = Path(__file__).resolve().parent / "cases"

# known-answer loop: f = 1 GHz + 1 GHz/V (vctrl - 0.6 V) in every band, 10 uA into 10 kohm,
# so each pump pulse moves the ring by x = Icp R Kvco / f0 = 10 %; c2 is tiny and c1 huge,
# and the v2i pole is far out, so the frequency follows the pump at once
ICP = 10e-6
X = 0.1
PFD_DELAY = 0.2e-9
DIV_DELAY = 0.4e-9
RESET = 0.25e-9


def known_params(**changes):
    values = {
        "vdd": 1.2, "bias_start_s": 1e-6, "pfd_reset_s": RESET, "pfd_delay_s": PFD_DELAY,
        "filter_r": 10e3, "filter_c1": 1e-9, "filter_c2": 1e-16,
        "preset_v0": 0.4, "preset_v1": 0.6, "preset_v2": 0.8, "preset_tau_s": 2e-9,
        "v2i_pole_hz": 1e15, "div_delay_s": DIV_DELAY, "cal_delay_s": 0.3e-9,
    }
    for code in range(16):
        values[f"icp_up_{code}"] = ICP
        values[f"icp_dn_{code}"] = ICP
    for band in range(16):
        for millivolts in (350, 475, 600, 725, 850):
            values[f"f_{band}_{millivolts}"] = 1e9 + 1e9 * (millivolts / 1000 - 0.6)
    values.update(changes)
    return values


def write_params(path, values, extra=""):
    path.write_text("# known-answer loop\n" + "".join(f"{name} = {value!r}\n" for name, value in values.items()) + extra)
    return path


def expected_errors(step, cycles, down_share=1.0):
    """Phase error per cycle by hand. While up alone is on, the ring runs x fast; the part of
    it before the oscillator edge behind fdiv moves that edge too, which needs a lag beyond
    the two delays. The up pulse ends with the reset, during which up less down flows."""
    errors, lag = [], step
    for _ in range(cycles):
        if lag > PFD_DELAY + DIV_DELAY:
            error = PFD_DELAY + DIV_DELAY + (lag - PFD_DELAY - DIV_DELAY) / (1 + X)
        else:
            error = lag
        errors.append(error)
        lag -= X * error + X * (1 - down_share) * RESET
    return np.array(errors)


@pytest.fixture(scope="session")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="session")
def known(folder):
    return write_params(folder / "known.params", known_params())


def test_lagging_step_is_corrected_by_up_pulses(folder, known):
    errors = step_response(folder, known, 20, 4, 6, 0.6, 1e-9, 4, simulator="icarus")[:, 1]
    assert errors == pytest.approx(expected_errors(1e-9, 4), rel=0.01)
    assert np.all(np.diff(errors) < 0)


def test_leading_step_is_corrected_by_down_pulses(folder, known):
    errors = step_response(folder, known, 20, 4, 6, 0.6, -1e-9, 4, simulator="icarus")[:, 1]
    assert errors == pytest.approx(expected_errors(-1e-9, 4), rel=0.01)
    assert errors[0] == pytest.approx(-1e-9, abs=1e-13)


def test_weak_down_current_adds_the_reset_pulse_charge(folder, known):
    weak = write_params(folder / "weak_down.params", known_params(**{f"icp_dn_{code}": ICP / 2 for code in range(16)}))
    matched = step_response(folder, known, 20, 4, 6, 0.6, 1e-9, 3, simulator="icarus")[:, 1]
    unmatched = step_response(folder, weak, 20, 4, 6, 0.6, 1e-9, 3, simulator="icarus")[:, 1]
    shift = expected_errors(1e-9, 3, down_share=0.5) - expected_errors(1e-9, 3)
    assert shift[1] < -10e-12
    assert unmatched - matched == pytest.approx(shift, rel=0.05, abs=0.2e-12)


def test_icarus_and_verilator_agree(folder):
    params = CASES / "model_tt.params"
    icarus = step_response(folder, params, 20, 4, 3, 0.48, 1e-9, 8, simulator="icarus")
    verilator = step_response(folder, params, 20, 4, 3, 0.48, 1e-9, 8, simulator="verilator")
    assert verilator == pytest.approx(icarus, abs=1e-14)
    assert icarus[0, 1] > 0.5e-9 and icarus[-1, 1] < icarus[0, 1] / 2


def test_cold_start_locks_inside_the_window(folder):
    result = cold_start(folder, CASES / "model_tt.params", 20, simulator="icarus")
    assert result["cal_error"] == 0 and result["held"]
    assert 1e-6 < result["lock_s"] < 20e-6
    assert 0.35 < result["vctrl"] < 0.85


@pytest.mark.parametrize("change, message", [
    ({"filter_l": "1e3"}, "unknown parameter filter_l"),
    ({"filter_c2": None}, "has no filter_c2"),
    ({"filter_r": "12.3k"}, "filter_r has no number"),
    ({"f_3_600": "1.2e9 1.3e9"}, "f_3_600 has no number"),
    ({"filter_c1": "-4e-11"}, "filter_c1 = -4e-11 must be above 0"),
])
def test_bad_parameter_file_stops_the_model(folder, change, message):
    lines = {name: repr(value) for name, value in known_params().items()} | change
    path = folder / "bad.params"
    path.write_text("".join(f"{name} = {text}\n" for name, text in lines.items() if text is not None))
    with pytest.raises(ModelError, match=message):
        step_response(folder, path, 20, 4, 6, 0.6, 1e-9, 2, simulator="icarus")


GOOD_OUTPUT = "locked = 1\nlock_s = 1.4e-05\nband = 4\n- /x/cold_tb.sv:9: Verilog $finish\n"


def test_figures_are_read_past_the_finish_line():
    assert parse_figures(GOOD_OUTPUT, ["locked", "lock_s", "band"]) == {"locked": 1, "lock_s": 1.4e-5, "band": 4}


def test_missing_figure_fails():
    with pytest.raises(ModelError, match="printed no icp"):
        parse_figures(GOOD_OUTPUT, ["locked", "icp"])


@pytest.mark.parametrize("text, message", [
    ("lock_s = 1.4e-05x\n", "not a number"),
    ("lock_s = nan\n", "not finite"),
    ("lock_s 1.4e-05\n", "unparsed line"),
    ("%Warning: something\n", "unparsed line"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(ModelError, match=message):
        parse_figures(text, [])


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
