"""Figures of the logic's run through the stock flow, read from the reports that the run wrote."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
LATENCY = re.compile(r"^\s*-?\d+\.\d+\s+(-?\d+\.\d+)\s+clock network delay \((?:propagated|ideal)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
AREA = re.compile(r"^\s*Chip area for module '\\?(\S+)': (\S+)\s*$")
DESIGN = "pll_ctrl"


class FlowReportError(Exception):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def path_slacks(path):
    """Slack of every path in an OpenSTA report_checks report, in report order."""
    text = _text(path)
    slacks = []
    for number, line in enumerate(text.splitlines(), 1):
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowReportError(f"{path}:{number}: unread slack line: {line.strip()}")
        value = float(match.group(1))
        violated = match.group(2) == "VIOLATED"
        if match.group(1).startswith("-") != violated:
            raise FlowReportError(f"{path}:{number}: slack {value} is marked {match.group(2)}")
        # a miss smaller than the report's last digit still counts as a miss
        if violated and value == 0:
            value = -0.001
        slacks.append(value)
    starts = len(re.findall(r"^Startpoint: ", text, re.MULTILINE))
    if not slacks:
        raise FlowReportError(f"{path} holds no path")
    if starts != len(slacks):
        raise FlowReportError(f"{path} has {starts} paths but {len(slacks)} slacks")
    return slacks


def worst_slack(path):
    return min(path_slacks(path))


def route_violations(report, log):
    """Violations left by the detailed router: its last count in the log, which its report must repeat."""
    counts = VIOLATIONS.findall(_text(log))
    if not counts:
        raise FlowReportError(f"{log} gives no violation count")
    final = int(counts[-1])
    listed = len(re.findall(r"^violation type:", _text(report), re.MULTILINE))
    if listed != final:
        raise FlowReportError(f"{report} lists {listed} violations, the log counts {final}")
    return final


def _path_sections(path):
    sections = {}
    label = None
    for line in _text(path).splitlines():
        heading = re.fullmatch(r"(derated|underated) (max|min)", line.strip())
        if heading:
            label = heading.groups()
            if label in sections:
                raise FlowReportError(f"{path} repeats the section {' '.join(label)}")
            sections[label] = []
        elif label:
            sections[label].append(line)
    return sections


def _data_delay(path, label, lines):
    latencies = [float(match.group(1)) for match in map(LATENCY.match, lines) if match]
    arrivals = [float(match.group(1)) for match in map(ARRIVAL.match, lines) if match]
    # the closing sum repeats the arrival with its sign turned
    if not latencies or len(arrivals) != 2 or arrivals[1] != -arrivals[0]:
        raise FlowReportError(f"{path}: the {' '.join(label)} section holds no single path")
    delay = arrivals[0] - latencies[0]
    if delay <= 0:
        raise FlowReportError(f"{path}: the {' '.join(label)} path has no data delay")
    return delay


def derate_pct(path):
    """Least of the late and early derates, in percent, from one path reported with and without them."""
    sections = _path_sections(path)
    ratios = {}
    for side in ("max", "min"):
        delays = {}
        for state in ("derated", "underated"):
            label = (state, side)
            if label not in sections:
                raise FlowReportError(f"{path} has no section {state} {side}")
            delays[state] = _data_delay(path, label, sections[label])
        ratios[side] = delays["derated"] / delays["underated"]
    return round(min(ratios["max"] - 1, 1 - ratios["min"]) * 100, 2)


def logic_area_um2(path):
    """Cell area of the synthesized logic, from the one area line of the synthesis report."""
    lines = [line for line in _text(path).splitlines() if "Chip area" in line]
    if len(lines) != 1:
        raise FlowReportError(f"{path} holds {len(lines)} chip area lines, not one")
    match = AREA.match(lines[0])
    if not match or match.group(1) != DESIGN:
        raise FlowReportError(f"{path}: unread area line: {lines[0].strip()}")
    try:
        area = float(match.group(2))
    except ValueError:
        raise FlowReportError(f"{path}: unread area {match.group(2)!r}") from None
    if not (math.isfinite(area) and area > 0):
        raise FlowReportError(f"{path}: area {area} um2")
    return area


def figures(run):
    """The bench's figures from a run folder of the flow."""
    run = Path(run)
    found = {}
    for corner in CORNERS:
        timing = run / "timing" / corner
        found[f"setup_slack_{corner}_ns"] = worst_slack(timing / "setup.rpt")
        found[f"hold_slack_{corner}_ns"] = worst_slack(timing / "hold.rpt")
    stage = Path("ihp-sg13g2/pll_ctrl/base")
    found["route_violations"] = route_violations(
        run / "reports" / stage / "5_route_drc.rpt", run / "logs" / stage / "5_2_route.log")
    found["derate_pct"] = min(derate_pct(run / "timing" / corner / "derate.rpt") for corner in CORNERS)
    found["logic_area_um2"] = logic_area_um2(run / "reports" / stage / "synth_stat.txt")
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(arguments[0])
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
