#!/usr/bin/env python3
"""Writes the ring bench's segment sources and measure windows into benches/ring.sp.

Each segment holds one band and control level. It is long enough to settle and
then count three periods at the slowest crossing (ss, 1.14 V, -40 C), with a
margin on the period. Run it after a change of band set or of these numbers,
and commit the deck with it. With --check it only reports whether the deck is
up to date.
"""

import argparse
import math
import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent / "ring.sp"
GENERATOR = "benches/ring_segments.py"

BANDS = 16
LEVELS = (0.35, 0.6, 0.85)

# The verified window's ends follow the supply, so the deck computes them from
# vdd with the expressions of verified_window in benches/spur.py.
WINDOW = {"low": "min(0.35, 7 * vdd / 24 - 0.01)", "high": "max(0.85, 17 * vdd / 24 + 0.01)"}
# low end at 1.14 V, the lowest supply of any corner
LOWEST_WINDOW_END = 0.3225

# slowest crossing, 0.35 v: band 0 and band 15 (1/f is linear in the band code)
SLOWEST_BAND0_HZ = 1043e6
SLOWEST_BAND15_HZ = 363e6
# least tuning of any corner over the 0.35 to 0.85 v window
LEAST_TUNING = 0.12
PERIOD_MARGIN = 1.25

START = 22e-9
SETTLE = 2e-9
# The first reading after a band switch was off by up to 0.17 % after 2 ns, half
# of a 10 mV step, so the first segment of each band settles longer.
BAND_SETTLE = 4e-9
COUNTED = 3
CONTROL_EDGE = 0.1e-9
BAND_LEAD = 0.3e-9
RESOLUTION = 0.1e-9


def expected_period(band, volts):
    """Period at the slowest crossing, 1/f linear in the band code and f linear in vctrl."""
    low = 1 / SLOWEST_BAND0_HZ + band / (BANDS - 1) * (1 / SLOWEST_BAND15_HZ - 1 / SLOWEST_BAND0_HZ)
    return low / (1 + LEAST_TUNING * (volts - LEVELS[0]) / (LEVELS[-1] - LEVELS[0]))


def segment_length(band, volts, settle=SETTLE):
    """Settling time plus one period to the first edge and the counted periods, with margin."""
    length = settle + (COUNTED + 1) * PERIOD_MARGIN * expected_period(band, volts)
    return RESOLUTION * math.ceil(length / RESOLUTION - 1e-6)


def levels():
    """Name and timing voltage of each level of a band, in the order run.

    The window's ends are timed at their slowest: the low end at the lowest
    supply, the high end at 0.85 V.
    """
    return [("low", LOWEST_WINDOW_END)] + [(f"{round(1000 * volts)}", volts) for volts in LEVELS] + [("high", LEVELS[-1])]


def level_value(name):
    """The level as the control source writes it."""
    return f"{{window_{name}}}" if name in WINDOW else f"{int(name) / 1000:g}"


def segments():
    """[(band, level name, start, finish, settling time)] in the order the bench runs them."""
    found, time = [], START
    for band in range(BANDS):
        for index, (name, volts) in enumerate(levels()):
            settle = BAND_SETTLE if index == 0 else SETTLE
            length = segment_length(band, volts, settle)
            found.append((band, name, time, time + length, settle))
            time += length
    return found


def nanoseconds(value):
    return f"{value * 1e9:.1f}n"


def wrapped(head, words, width=96):
    """A SPICE line and its + continuations."""
    lines, line = [], head
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def control_source(table):
    pairs = [f"pwl(0 {level_value(table[0][1])}"]
    for (_, name, _, finish, _), (_, following, _, _, _) in zip(table, table[1:]):
        pairs += [f"{nanoseconds(finish - CONTROL_EDGE)} {level_value(name)}", f"{nanoseconds(finish)} {level_value(following)}"]
    pairs[-1] += ")"
    return wrapped("vcontrol control 0 dc 0.6 ac 1", pairs)


def band_source(bit, table):
    """PWL of one band bit, switched a little ahead of the band's first segment."""
    pairs, level = ["pwl(0 0"], 0
    for band, _, start, _, _ in table:
        wanted = band >> bit & 1
        if wanted != level:
            low, high = ("0", "{vdd}") if wanted else ("{vdd}", "0")
            pairs += [f"{nanoseconds(start - BAND_LEAD - CONTROL_EDGE)} {low}", f"{nanoseconds(start - BAND_LEAD)} {high}"]
            level = wanted
    pairs[-1] += ")"
    return wrapped(f"vband{bit} band{bit} 0", pairs)


def source_lines(table):
    lines = [f"* segment sources, written by {GENERATOR}", "* verified control window at the deck's supply"]
    lines += [f".param window_{name} = {{{expression}}}" for name, expression in WINDOW.items()]
    lines += ["* control voltage, one level per segment, through the source resistance"]
    lines += control_source(table)
    lines += [f"* band code, counting up one band every {len(levels())} segments"]
    for bit in range(4):
        lines += band_source(bit, table)
    return lines + ["* end of segment sources"]


def window_lines(table):
    stop = table[-1][3]
    lines = [f"* segment windows, written by {GENERATOR}", f"tran 20p {nanoseconds(stop)} 0 20p",
             f"set levels = ( {' '.join(name for name, _ in levels())} )"]
    lines += wrapped("compose start values", [nanoseconds(start) for _, _, start, _, _ in table])
    lines += wrapped("compose finish values", [nanoseconds(finish) for _, _, _, finish, _ in table])
    lines += wrapped("compose settle values", [nanoseconds(settle) for _, _, _, _, settle in table])
    return lines + ["* end of segment windows"]


def replace_block(lines, name, block):
    """The deck's lines with its block of segment sources or windows replaced."""
    opening, closing = f"* segment {name}, written by", f"* end of segment {name}"
    first = next((k for k, line in enumerate(lines) if line.startswith(opening)), None)
    if first is None:
        raise SystemExit(f"{DECK}: no line starting with {opening!r}")
    last = next((k for k in range(first, len(lines)) if lines[k].strip() == closing), None)
    if last is None:
        raise SystemExit(f"{DECK}: the segment {name} have no line {closing!r}")
    return lines[:first] + block + lines[last + 1:]


def generated(text):
    table = segments()
    lines = text.splitlines()
    lines = replace_block(lines, "sources", source_lines(table))
    lines = replace_block(lines, "windows", window_lines(table))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true")
    arguments = parser.parse_args()
    text = DECK.read_text()
    new = generated(text)
    if arguments.check:
        if new != text:
            sys.exit(f"{DECK} is not what {GENERATOR} writes")
    else:
        DECK.write_text(new)
        table = segments()
        print(f"{len(table)} segments, {nanoseconds(table[-1][3])}s, longest {nanoseconds(max(f - s for _, _, s, f, _ in table))}s")
