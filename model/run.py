"""Builds and runs the real-number model of the analog blocks in Verilator or Icarus."""

import hashlib
import math
import os
import re
import subprocess
import sys
import tempfile
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.lock import phase_errors  # noqa: E402
from measure.waves import WaveError  # noqa: E402

MODEL = ROOT / "model"
BLOCKS = ["pll_analog", "bias", "pfd", "chargepump", "loopfilter", "vco", "divider"]
CONTROL = ROOT / "rtl" / "pll_ctrl.sv"
SIMULATORS = ("verilator", "icarus")

# the one line Verilator prints at $finish even with +verilator+quiet
FINISH = re.compile(r"^- \S+:\d+: Verilog \$finish$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

_spent = [0.0]
_spending = threading.Lock()


class ModelError(RuntimeError):
    pass


def counted_run(command, cwd, out, err=subprocess.STDOUT):
    """Runs one program with its output into the open file out (its errors too, unless err is
    another file); returns its exit code and its own CPU seconds, read from its own rusage,
    so that runs made at once are told apart."""
    child = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=err)
    _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    return child.returncode, usage.ru_utime + usage.ru_stime


def cpu_seconds():
    """CPU time of every build and run made through this module so far."""
    return _spent[0]


def _counted(command, cwd, out, err=subprocess.STDOUT):
    """Runs a build or a harness; returns its exit code, and adds its own CPU time to the tally."""
    try:
        code, seconds = counted_run(command, cwd, out, err)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    with _spending:
        _spent[0] += seconds
    return code


def sources(top):
    files = [MODEL / f"{top}.sv"] + [MODEL / f"{name}.sv" for name in BLOCKS]
    if top == "cold_tb":
        files.append(CONTROL)
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ModelError(f"missing source {', '.join(missing)}")
    return files


def build(folder, top, simulator="verilator"):
    """Compiles the harness top with the model once per folder; returns the command that runs it."""
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator!r}, expected one of {', '.join(SIMULATORS)}")
    files = sources(top)
    where = Path(folder) / "model_build" / simulator / top
    where.mkdir(parents=True, exist_ok=True)
    if simulator == "verilator":
        program = where / f"V{top}"
        command = ["verilator", "--binary", "--timing", "--sched-zero-delay", "--assert", "-Wno-fatal",
                   "--build-jobs", "1", "--top-module", top, "-Mdir", str(where), *map(str, files)]
        runner = [str(program), "+verilator+quiet"]
    else:
        program = where / f"{top}.vvp"
        command = ["iverilog", "-g2012", "-s", top, "-o", str(program), *map(str, files)]
        runner = ["vvp", "-n", str(program)]

    digest = hashlib.sha256(" ".join(command).encode())
    for path in files:
        digest.update(path.read_bytes())
    stamp = where / "stamp"
    if program.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
        return runner

    stamp.unlink(missing_ok=True)
    log = where / "build.log"
    with open(log, "w") as out:
        code = _counted(command, where, out)
    if code != 0 or not program.is_file():
        errors = [line for line in log.read_text(errors="replace").splitlines() if "rror" in line]
        raise ModelError(f"{simulator} build of {top} failed ({log}): {(errors or ['exit code %d' % code])[0].strip()}")
    stamp.write_text(digest.hexdigest())
    return runner


def run(folder, top, params_file, plusargs, simulator="verilator"):
    """Runs a harness with its plusargs; returns what it printed."""
    params = Path(params_file).resolve()
    if not params.is_file():
        raise ModelError(f"{params}: no such parameter file")
    command = build(folder, top, simulator) + [f"+params={params}"] + [f"+{name}={value}" for name, value in plusargs.items()]
    with tempfile.TemporaryFile("w+", errors="replace") as out, tempfile.TemporaryFile("w+", errors="replace") as err:
        code = _counted(command, folder, out, err)
        out.seek(0)
        err.seek(0)
        text, complaints = out.read(), err.read()
    (Path(folder) / f"model_{top}.log").write_text(text + complaints)
    if code != 0:
        lines = (text + complaints).splitlines()
        errors = [line for line in lines if re.search(r"fatal|error", line, re.IGNORECASE)]
        raise ModelError(f"{simulator} run of {top} failed: {(errors or lines[-1:] or ['exit code %d' % code])[0].strip()}")
    return text


def parse_figures(text, required):
    """{name: value} from the harness's name = value lines; any other line, a value that is
    not a finite number or a missing required figure is an error."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line.strip()):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ModelError(f"unparsed line from the model: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"the model's {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"the model's {match[1]} is not finite: {match[2]!r}")
        figures[match[1]] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return figures


def series(figures, prefix):
    """Values of prefix_0, prefix_1, ... in order; a gap in the indices is an error."""
    found = {int(name[len(prefix) + 1:]): value for name, value in figures.items()
             if re.fullmatch(rf"{prefix}_\d+", name)}
    if sorted(found) != list(range(len(found))):
        raise ModelError(f"the model's {prefix} edges are not numbered 0 to {len(found) - 1}")
    return np.array([found[index] for index in range(len(found))])


def cold_start(folder, params_file, ratio, simulator="verilator", plusargs=None):
    """pll_ctrl and pll_analog from reset: ratio and enable written, run to lock or 40 us.

    lock_s runs from the enable write to lock, bias start-up included, and is inf
    when lock is not reached. vctrl is taken at lock, or at the end without it.
    plusargs adds to the ratio, for example fcal_delay_ns.
    """
    before = cpu_seconds()
    text = run(folder, "cold_tb", params_file, {"ratio": int(ratio)} | (plusargs or {}), simulator)
    figures = parse_figures(text, ["locked", "lock_s", "band", "icp", "vctrl", "cal_error"])
    locked = figures["locked"] == 1
    if locked and "held" not in figures:
        raise ModelError("the model printed no held")
    return {
        "lock_s": figures["lock_s"] if locked else math.inf,
        "band": int(figures["band"]),
        "icp": int(figures["icp"]),
        "vctrl": figures["vctrl"],
        "cal_error": int(figures["cal_error"]),
        "held": locked and figures["held"] == 1,
        "cpu_s": cpu_seconds() - before,
    }


def step_response(folder, params_file, ratio, band, icp, vctrl, step_s, cycles, simulator="verilator"):
    """Loop closed in lock with the codes held, reference stepped by step_s (positive: fdiv lags).

    Returns rows of (reference edge time, fdiv edge minus reference edge) for the
    first cycles reference edges from the step on.
    """
    plusargs = {"ratio": int(ratio), "band": int(band), "icp": int(icp), "vctrl": f"{vctrl:.9g}",
                "step": f"{step_s:.9e}", "cycles": int(cycles)}
    figures = parse_figures(run(folder, "step_tb", params_file, plusargs, simulator), ["reference_0", "divider_0"])
    reference, divider = series(figures, "reference"), series(figures, "divider")
    if reference.size != cycles:
        raise ModelError(f"the model gave {reference.size} reference edges for {cycles} cycles")
    try:
        errors = phase_errors(reference, divider)
    except WaveError as error:
        raise ModelError(f"step response: {error}") from None
    if len(errors) != cycles:
        raise ModelError(f"no fdiv edge within half a period of {cycles - len(errors)} reference edges")
    return errors
