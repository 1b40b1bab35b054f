"""Duty cycle of a clock from its edge times."""

import math
import re

import numpy as np

from .waves import WaveError, crossings, read_table

LEAST_CYCLES = 8
# a measured run further off its target was set up wrongly
FREQUENCY_TOLERANCE = 0.05
# the clock bench's measured runs, with the name its tables and printed lines carry
FREQUENCIES_MHZ = (800, 1000)


def duty_cycles(rises, falls):
    """Duty of each whole cycle in %: high time from a rise to the next fall over the time to the next rise."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    falls = falls[falls > rises[0]] if rises.size else falls
    count = min(rises.size - 1, falls.size)
    if count < 1:
        raise WaveError("no whole cycle between the edges")
    rises, falls = rises[: count + 1], falls[:count]
    if np.any(falls <= rises[:-1]) or np.any(falls >= rises[1:]):
        raise WaveError("rising and falling edges do not alternate")
    return 100 * (falls - rises[:-1]) / np.diff(rises)


def duty_of_wave(time, value, level, least=LEAST_CYCLES):
    """Duty of each whole cycle of a waveform, edges at level with a tenth of the level as hysteresis."""
    hysteresis = 0.1 * level
    rises = crossings(time, value, level, "rise", hysteresis)
    falls = crossings(time, value, level, "fall", hysteresis)
    if rises.size < least + 1:
        raise WaveError(f"{rises.size} rising edges, fewer than the {least + 1} that {least} cycles need")
    duty = duty_cycles(rises, falls)
    if duty.size < least:
        raise WaveError(f"{duty.size} whole cycles, fewer than {least}")
    return duty


def worst_error(duties):
    """Largest distance from 50 % over every cycle of every run, given as {name: duties in %}."""
    if not duties or any(len(cycles) == 0 for cycles in duties.values()):
        raise WaveError("no cycle to take a duty error from")
    return max(float(np.max(np.abs(np.asarray(cycles, float) - 50))) for cycles in duties.values())


def read_value(text, name):
    """The number printed once in the log as name = value."""
    found = re.findall(r"(?m)^" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise WaveError(f"{len(found)} lines of {name} in the log, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise WaveError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise WaveError(f"{name} is not finite")
    return value


def read_supply(text):
    supply = read_value(text, "supply_v")
    if not 0.5 < supply < 2:
        raise WaveError(f"supply of {supply} V is implausible")
    return supply


def read_runs(folder, text, column="v(clk_out)"):
    """{MHz: duties in %} from the bench's tables clock_<MHz>.txt, edges at half the printed supply.

    Each run's printed frequency freq_mhz_<MHz> must lie within 5 % of its target.
    """
    level = read_supply(text) / 2
    duties = {}
    for megahertz in FREQUENCIES_MHZ:
        frequency = read_value(text, f"freq_mhz_{megahertz}")
        if abs(frequency / megahertz - 1) > FREQUENCY_TOLERANCE:
            raise WaveError(f"the {megahertz} MHz run ran at {frequency:g} MHz")
        table = read_table(f"{folder}/clock_{megahertz}.txt")
        if column not in table:
            raise WaveError(f"clock_{megahertz}.txt has no column {column}")
        duties[megahertz] = duty_of_wave(table["time"], table[column], level)
    return duties


def figures(duties, prefix=""):
    """Worst duty error and the mean duty at each frequency, in %, names led by prefix."""
    found = {f"{prefix}duty_error_pct": worst_error(duties)}
    for megahertz, cycles in duties.items():
        found[f"{prefix}duty_{megahertz}_pct"] = float(np.mean(cycles))
    return found
