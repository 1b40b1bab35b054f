#!/usr/bin/env python3
"""Cold starts of the model over ratio, corner fit, ring speed and fcal phase, beyond the one start per ratio in CI."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import run as model  # noqa: E402

CORNERS = ("tt", "slow", "fast")
RATIOS = range(16, 21)
SCALES = [round(0.94 + 0.005 * step, 3) for step in range(25)]
DELAYS_NS = [0.5 * step for step in range(20)]
LIMIT_US = 20.0
FOLDER = ROOT / "build" / "cold-start"
LOGIC_BENCH = ROOT / "benches" / "logic_tb.sv"
COLUMNS = ("corner", "ratio", "scale", "phase_ns", "lock_us", "band", "icp", "vctrl", "cal_error", "held", "result")

# the variant is scaled as a whole from band 0 at 0.60 V
ANCHOR = "f_0_600"
VARIANT_HEADER = re.compile(r"^# written by benches/logic_tb\.sv from \S+ with gain (\S+) and scale (\S+)$")


class SweepError(RuntimeError):
    pass


def params_file(corner):
    return ROOT / "tests" / "cases" / f"model_{corner}.params"


def table_value(text, name):
    """Value of one name = value line of a parameter file."""
    found = [line for line in text.splitlines() if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
    if len(found) != 1:
        raise SweepError(f"{len(found)} lines give {name}, expected one")
    try:
        value = float(found[0].split("=", 1)[1])
    except ValueError:
        raise SweepError(f"{name} has no number: {found[0].strip()!r}") from None
    if not math.isfinite(value) or value <= 0.0:
        raise SweepError(f"{name} is not a positive frequency: {found[0].strip()!r}")
    return value


def variant_scale(text):
    """Scale that benches/logic_tb.sv wrote on the first line of a variant; the gain must be 1."""
    first = text.splitlines()[0] if text else ""
    match = VARIANT_HEADER.match(first)
    if not match:
        raise SweepError(f"no variant header: {first!r}")
    try:
        gain, scale = float(match[1]), float(match[2])
    except ValueError:
        raise SweepError(f"garbled variant header: {first!r}") from None
    if gain != 1.0:
        raise SweepError(f"variant written with gain {gain}, expected 1")
    return scale


def judge(row):
    if row["error"]:
        return "error"
    if math.isinf(row["lock_us"]):
        return "no lock"
    if row["lock_us"] > LIMIT_US:
        return "over 20 us"
    if row["cal_error"]:
        return "cal_error"
    if not row["held"]:
        return "lost lock"
    return "pass"


def worst(rows, key):
    """Longest lock in each group of key(row), no lock counting as infinite; cases that
    stopped with an error have no lock time and are left out. The first of equal rows is kept."""
    found = {}
    for row in rows:
        group = key(row)
        if row["error"]:
            found.setdefault(group, None)
            continue
        if found.get(group) is None or row["lock_us"] > found[group]["lock_us"]:
            found[group] = row
    return found


def build_variants(folder, corners):
    """Scaled copies of each corner's fit through the variant writer of benches/logic_tb.sv."""
    where = folder / "variants"
    where.mkdir(parents=True, exist_ok=True)
    program = where / "logic_tb.vvp"
    sources = [LOGIC_BENCH, *sorted((ROOT / "model").glob("*.sv")), model.CONTROL]
    command = ["iverilog", "-g2012", "-s", "logic_tb", "-o", str(program), *map(str, sources)]
    seconds = run_tool(command, where, where / "compile.log", "the variant writer does not compile")

    files = {}
    for corner in corners:
        base = params_file(corner)
        anchor_hz = table_value(base.read_text(), ANCHOR)
        for scale in SCALES:
            if scale == 1.0:
                files[corner, scale] = base
                continue
            path = where / f"{corner}_{scale:.3f}.params"
            command = ["vvp", "-n", str(program), f"+params={base}", f"+variant_out={path}", "+gain=1.0",
                       "+anchor_band=0", "+anchor_mv=600", f"+anchor_hz={scale * anchor_hz:.9e}"]
            seconds += run_tool(command, where, where / f"{path.stem}.log", f"variant {path.name} was not written")
            written = variant_scale(path.read_text())
            if abs(written - scale) > 1e-5:
                raise SweepError(f"{path.name} was written with scale {written}, expected {scale}")
            files[corner, scale] = path
    return files, seconds


def run_tool(command, where, log, failure):
    with open(log, "w") as out:
        try:
            code, seconds = model.counted_run(command, where, out)
        except FileNotFoundError:
            raise SweepError(f"{command[0]} is not installed") from None
    if code != 0:
        raise SweepError(f"{failure} (exit code {code}, {log})")
    return seconds


def cold_start(folder, params, ratio, delay_ns):
    """The model's cold start with fcal reaching the logic delay_ns late, lock time in us."""
    start = model.cold_start(folder, params, ratio, plusargs={"fcal_delay_ns": f"{delay_ns:g}"})
    return {"lock_us": start["lock_s"] * 1e6} | {name: start[name] for name in ("band", "icp", "vctrl", "cal_error", "held")}


def sweep(folder, files, corners, ratios):
    rows = []
    for corner in corners:
        for ratio in ratios:
            for scale in SCALES:
                for delay_ns in DELAYS_NS:
                    row = {"corner": corner, "ratio": ratio, "scale": scale, "phase_ns": delay_ns, "error": ""}
                    try:
                        row.update(cold_start(folder, files[corner, scale], ratio, delay_ns))
                    except model.ModelError as error:
                        row.update(lock_us=math.nan, band=-1, icp=-1, vctrl=math.nan, cal_error=-1, held=False,
                                   error=str(error))
                    row["result"] = judge(row)
                    rows.append(row)
            longest = worst([row for row in rows if row["corner"] == corner and row["ratio"] == ratio],
                            lambda row: 0)[0]
            print(f"{corner} N {ratio}: longest lock {describe(longest)}", flush=True)
    return rows


def describe(row):
    if row is None:
        return "none (every case stopped)"
    if math.isinf(row["lock_us"]):
        return f"no lock (scale {row['scale']:.3f}, phase {row['phase_ns']:.1f} ns)"
    return f"{row['lock_us']:.2f} us (scale {row['scale']:.3f}, phase {row['phase_ns']:.1f} ns, band {row['band']})"


def write_table(path, rows):
    lines = ["\t".join(COLUMNS + ("error",))]
    for row in rows:
        lock = "inf" if math.isinf(row["lock_us"]) else f"{row['lock_us']:.3f}"
        lines.append("\t".join([
            row["corner"], str(row["ratio"]), f"{row['scale']:.3f}", f"{row['phase_ns']:.1f}", lock,
            str(row["band"]), str(row["icp"]), f"{row['vctrl']:.4f}", str(row["cal_error"]), str(int(row["held"])),
            row["result"], row["error"]]))
    path.write_text("\n".join(lines) + "\n")


def summary(rows, corners, ratios):
    lines = []
    by_corner = worst(rows, lambda row: row["corner"])
    by_ratio = worst(rows, lambda row: (row["corner"], row["ratio"]))
    for corner in corners:
        lines.append(f"{corner}: longest lock {describe(by_corner.get(corner))}")
        for ratio in ratios:
            lines.append(f"  N {ratio}: {describe(by_ratio.get((corner, ratio)))}")

    failed = [row for row in rows if row["result"] != "pass"]
    late = [row for row in failed if row["result"] in ("no lock", "over 20 us")]
    lines.append(f"cases = {len(rows)}")
    lines.append(f"over 20 us or without lock = {len(late)}")
    for result in ("error", "cal_error", "lost lock"):
        lines.append(f"{result} = {sum(row['result'] == result for row in failed)}")
    for row in failed:
        detail = row["error"] or (f"lock {row['lock_us']:.2f} us, band {row['band']}, icp {row['icp']}, "
                                  f"vctrl {row['vctrl']:.3f} V, cal_error {row['cal_error']}, held {int(row['held'])}")
        lines.append(f"FAIL {row['corner']} N {row['ratio']} scale {row['scale']:.3f} phase {row['phase_ns']:.1f} ns: "
                     f"{row['result']}, {detail}")
    return lines


def git(*arguments):
    try:
        return subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True,
                              check=True).stdout.rstrip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def commit():
    """Commit of the tree, with the sources of the sweep that differ from it."""
    changed = git("status", "--porcelain", "--", "model", "rtl", "benches/logic_tb.sv", "benches/cold_sweep.py",
                  "tests/cases")
    names = [line[3:] for line in changed.splitlines()] if changed != "unknown" else ["unknown"]
    return git("rev-parse", "--short", "HEAD") + (f" with changes in {', '.join(names)}" if names else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--ratios", default=f"{RATIOS.start}-{RATIOS.stop - 1}")
    options = parser.parse_args()
    corners = options.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise SweepError(f"unknown corner {', '.join(unknown)}")
    low, _, high = options.ratios.partition("-")
    ratios = range(int(low), int(high or low) + 1)
    if not ratios or ratios.start < RATIOS.start or ratios.stop > RATIOS.stop:
        raise SweepError(f"ratios {options.ratios} outside {RATIOS.start} to {RATIOS.stop - 1}")
    for corner in corners:
        if not params_file(corner).is_file():
            raise SweepError(f"{params_file(corner)} is missing")
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SweepError(f"{tool} is not installed")

    wall = time.monotonic()
    FOLDER.mkdir(parents=True, exist_ok=True)
    files, tool_seconds = build_variants(FOLDER, corners)
    model.build(FOLDER, "cold_tb")
    rows = sweep(FOLDER, files, corners, ratios)
    write_table(FOLDER / "cases.tsv", rows)

    cpu = model.cpu_seconds() + tool_seconds + time.process_time()
    lines = [f"commit {commit()}"]
    lines += [f"{corner} fit: {params_file(corner).read_text().splitlines()[0]}" for corner in corners]
    lines += [f"scales {SCALES[0]:.3f} to {SCALES[-1]:.3f} in {len(SCALES)}, fcal delays {DELAYS_NS[0]:.1f} to "
              f"{DELAYS_NS[-1]:.1f} ns in {len(DELAYS_NS)}"]
    lines += summary(rows, corners, ratios)
    lines.append(f"cpu_s = {cpu:.1f}")
    lines.append(f"wall_s = {time.monotonic() - wall:.1f}")
    (FOLDER / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (SweepError, model.ModelError) as error:
        print(f"cold-start sweep cannot run: {error}", file=sys.stderr)
        sys.exit(1)
