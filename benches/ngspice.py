"""Plumbing shared by the command benches: decks on the cells' netlist, runs and CPU time."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.run import counted_run

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARENTS = ["vco", "divider", "pll"]


class BenchError(RuntimeError):
    pass


def environment():
    """Run folder and supply of the corner that signoff runs this bench at."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise BenchError(f"{', '.join(missing)} not set: run this bench through 'signoff sim signoff/pll.toml BENCH'")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def kit_cells(names, netlist):
    """Kit subcircuits that a deck uses and the cells' netlist does not already define."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    text = STDCELLS.read_text()
    found = []
    for name in names:
        if name.lower() in defined:
            continue
        match = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends\b[^\n]*", text)
        if not match:
            raise BenchError(f"{name} is not in {STDCELLS}")
        found.append(match[0])
    return "\n".join(found)


def preamble(cells, parents=PARENTS):
    """Header, the cells' netlist, the parent subcircuits and the kit cells named."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "circuits" / name}.sp"' for name in parents]
    used = [word for name in parents for word in re.findall(r"(?im)\s(sg13g2_\w+)\s*$", (ROOT / "circuits" / f"{name}.sp").read_text())]
    return "\n".join(lines) + "\n" + kit_cells(list(dict.fromkeys(list(cells) + used)), netlist) + "\n"


def simulate(folder, name, deck, failures=r"^\s*(Error|ERROR|Fatal)\b|aborted|Timestep too small|doAnalyses: TRAN"):
    """Runs one deck in ngspice; returns its log (standard output only, so that notes on the
    error stream never break a printed line) and the CPU seconds it took. Failures are looked
    for in both streams; the errors are kept beside the log as NAME.err."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    errors = Path(folder) / f"{name}.err"
    with open(log, "w") as out, open(errors, "w") as err:
        code, seconds = counted_run(["ngspice", "-b", path.name], folder, out, err)
    text = log.read_text(errors="replace")
    lines = text.splitlines() + errors.read_text(errors="replace").splitlines()
    bad = [line for line in lines if re.search(failures, line)]
    if code != 0 or bad:
        raise BenchError(f"ngspice failed on {path}: {(bad or ['exit code %d' % code])[0].strip()}")
    return text, seconds


def together(*jobs):
    """Runs independent jobs (callables without arguments) at once, each in a thread of its
    own, so that their ngspice runs overlap; returns their results in order. Every job runs
    to its end, and the first failure in the given order is raised."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
        outcomes = []
        for future in futures:
            try:
                outcomes.append((future.result(), None))
            except Exception as error:  # noqa: BLE001 - raised below once every job has ended
                outcomes.append((None, error))
    for _, error in outcomes:
        if error is not None:
            raise error
    return [result for result, _ in outcomes]


def ring_kick(vdd, prefix="xpll.xvco"):
    """An initial difference on the first ring stage's outputs, so that the ring starts at once."""
    for line in (ROOT / "circuits/vco.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "ringstage":
            return f"v({prefix}.{words[5]})={vdd:g} v({prefix}.{words[6]})={vdd / 3:.3f}"
    raise BenchError("circuits/vco.sp has no ringstage instance")


def steps(levels, segment, edge=100e-12):
    """A PWL source text that holds each level for one segment."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        points += [(index * segment, levels[index - 1]), (index * segment + edge, level)]
    return "pwl(" + " ".join(f"{time:.4e} {level:g}" for time, level in points) + ")"
