#!/usr/bin/env python3
"""Blocks, gain and loop benches of the PLL, run by signoff. The bench full is the whole 2 us transistor loop,
and reference compares the settling run with d_osc at a 5 ps step; both run outside CI (benches/long.toml)."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ngspice import BenchError, environment, preamble, ring_kick, simulate, together  # noqa: E402
from benches.spur import verified_window  # noqa: E402
from measure.lock import count_error, hold_cycles, phase_errors, slip_count, step_error, supply_power, wrong_corrections  # noqa: E402
from measure.waves import crossings, mean_period, read_table  # noqa: E402

BENCH_CELLS = ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_buf_1", "sg13g2_buf_16"]

REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIOS = range(16, 21)
RATIO = 20
PHASE_STEP = 1e-9
LOOP_TIME = 2e-6
TRANSISTOR_CYCLES = 10
COMPARED_CYCLES = 5
HOLD_TOLERANCE = 20e-12
CORRECTION_THRESHOLD = 200e-12
LOCK_WINDOW = (0.35, 0.85)
TABLE_MV = (350, 475, 600, 725, 850)
STEP = "20p"
STATIC_PHASE_ERROR = 150e-12

# settling run, oscillator and divider as a phase in divider cycles
# Nothing marks the divider's tanh edge as a breakpoint, so a dummy source puts
# a point every 25 ps around each reference edge and the step may grow to 500 ps
# between them. The run fails when a divider edge falls outside the windows.
# The loop settles by cycle 46 at every corner, so 80 cycles leave 35 held.
SETTLING_TIME = 1.6e-6
EDGE_GAIN = 120
MARK_STEP = 25e-12
MARK_WINDOW = (-0.5e-9, 1.5e-9)
SETTLING_STEP_LIMIT = "500p"
PROBE_STEP_LIMIT = "25p"

# d_osc and d_fdiv for the comparison run
# d_osc sums its phase from the frequency at the end of each analog step, which
# lags the pump's vctrl pulses, so it needs a 5 ps step to stay within a few ps.
DIGITAL_STEP = "5p"
BRIDGE_EDGE = 60e-12


def cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def edges(table, name, vdd):
    return crossings(table["time"], table[name], vdd / 2, "rise", hysteresis=0.1 * vdd)


def report(title, figures):
    """Names the run, then prints its figures as signoff reads them."""
    print(f"{title}: {', '.join(figures)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# preset from the fit


def tuning(params, band):
    volts = np.array(TABLE_MV) / 1e3
    try:
        freqs = np.array([float(params[f"f_{band}_{mv}"]) for mv in TABLE_MV])
    except KeyError as missing:
        raise BenchError(f"the fit has no {missing} for band {band}") from None
    if not np.all(np.isfinite(freqs)) or np.any(np.diff(freqs) <= 0):
        raise BenchError(f"band {band}: fitted frequency does not rise with vctrl: {freqs}")
    return volts, freqs


def lock_voltage(params, band, ratio=RATIO):
    """Control voltage at which the band's fitted table gives the target, and the gain there."""
    target = REFERENCE_HZ * ratio
    volts, freqs = tuning(params, band)
    if not freqs[0] <= target <= freqs[-1]:
        raise BenchError(f"band {band} does not reach {target / 1e6:g} MHz inside {LOCK_WINDOW[0]} to {LOCK_WINDOW[1]} V")
    vlock = float(np.interp(target, freqs, volts))
    slope = float(np.interp(vlock, (volts[1:] + volts[:-1]) / 2, np.diff(freqs) / np.diff(volts)))
    return vlock, slope


def preset_codes(folder, params, params_file):
    """Band and pump code that the logic chooses in the model's cold start at this corner.

    The model runs pll_ctrl itself, so the trim law and its gain live in the logic
    alone. Its Kvco counts start four reference cycles after each preset step,
    while a few percent of the step still settles into C1, which moves the code up
    by about one against counts at the settled taps.
    """
    from model import run as model

    cold = model.cold_start(folder, params_file, RATIO)
    if cold["cal_error"] or not math.isfinite(cold["lock_s"]):
        raise BenchError(f"N = {RATIO}: the model's cold start ended in a calibration error or without lock")
    vlock, kvco = lock_voltage(params, cold["band"])
    return {"band": cold["band"], "icp": cold["icp"], "vctrl": vlock}, kvco


# decks


def ties(vdd, band, icp, ratio):
    """Tie cells for the codes that the logic holds during a run."""
    bits = {f"b{k}": band >> k & 1 for k in range(4)}
    bits |= {f"icp{k}": icp >> k & 1 for k in range(4)}
    bits |= {f"p{k}": ratio - 16 >> k & 1 for k in range(4)}
    bits |= {"pd": 0, "byp": 0, "preset": 0, "psel0": 1, "psel1": 0}
    lines = ["xtie_high high vdd 0 sg13g2_tiehi", "xtie_low low vdd 0 sg13g2_tielo"]
    return "\n".join(lines), {name: ("high" if value else "low") for name, value in bits.items()}


def stimuli(vdd, reference_delay, enable_time):
    half = REFERENCE_PERIOD / 2
    return f"""
vdd vdd 0 {vdd:g}
vbench vbench 0 {vdd:g}
vref refsource 0 pulse(0 {vdd:g} {reference_delay:.6e} 100p 100p {half - 100e-12:.6e} {REFERENCE_PERIOD:.6e})
rsource refsource refin 50
xref_buffer ref refin vbench 0 sg13g2_buf_1
ven ensource 0 pulse(0 {vdd:g} {enable_time:.6e} 100p 100p 1 2)
xen_buffer en ensource vbench 0 sg13g2_buf_1
"""


def transistor_deck(vdd, preset, reference_delay, enable_time, stop, name):
    """Every block on transistors (the pll subcircuit), the clock tree's buffer as load."""
    tie_lines, nets = ties(vdd, preset["band"], preset["icp"], RATIO)
    ports = "ref {pd} {byp} {b0} {b1} {b2} {b3} {icp0} {icp1} {icp2} {icp3} {p0} {p1} {p2} {p3} en {preset} {psel0} {psel1} clk_out fdiv fcal vctrl".format(**nets)
    vctrl = preset["vctrl"]
    return preamble(BENCH_CELLS) + stimuli(vdd, reference_delay, enable_time) + f"""
{tie_lines}
xpll vdd 0 {ports} pll
xtree tree clk_out vbench 0 sg13g2_buf_16
xwire_tree clk_out 0 cparasitic c=100f
.ic v(vctrl)={vctrl:.4f} v(xpll.vc1)={vctrl:.4f} {ring_kick(vdd)}
.option method=trap
.save v(refin) v(ref) v(fdiv) v(xpll.clk) v(vctrl) v(clk_out) i(vdd)
.control
set wr_singlescale
set wr_vecnames
tran {STEP} {stop:.6e} 0 {STEP}
wrdata {name}.txt v(refin) v(ref) v(fdiv) v(xpll.clk) v(vctrl) v(clk_out) i(vdd)
.endc
"""


def settling_deck(vdd, preset, params, reference_delay, enable_time, stop, name, oscillator="phase", probing=False):
    """Detector, pump, filter, bias and v2i on transistors; oscillator and divider behavioural."""
    tie_lines, nets = ties(vdd, preset["band"], preset["icp"], RATIO)
    vctrl = preset["vctrl"]
    codes = " ".join(nets[f"{bit}"] for bit in ("icp0", "icp1", "icp2", "icp3", "preset", "psel0", "psel1"))
    if oscillator == "phase":
        behaviour, step, limit = phase_divider(vdd, preset, params, reference_delay, stop, probing)
        initial = f" v(phase)={start_phase(preset, params):.6f}"
    elif oscillator == "digital":
        behaviour, step, limit, initial = digital_divider(vdd, preset, params), DIGITAL_STEP, DIGITAL_STEP, ""
    else:
        raise BenchError(f"the settling deck's oscillator is phase or digital, not {oscillator!r}")
    return preamble(BENCH_CELLS) + stimuli(vdd, reference_delay, enable_time) + f"""
{tie_lines}
xbias vdd 0 {nets["pd"]} ipump iota iofs bias
xpfd vdd 0 ref fdiv en up upb dn dnb pfd
xpump vdd 0 up upb dn dnb vctrl {codes} ipump iota chargepump
xfilter vctrl vc1 0 loopfilter
xv2i vdd 0 vctrl iofs {nets["byp"]} itail v2i

* ring tails as the v2i's load
xtail1 vdd itail 0 0 sg13_lv_nmos w=24u l=0.26u ng=4
xtail2 vdd itail 0 0 sg13_lv_nmos w=24u l=0.26u ng=4
xtail3 vdd itail 0 0 sg13_lv_nmos w=24u l=0.26u ng=4

* wiring, as in the pll
xwire_up up 0 cparasitic c=3f
xwire_upb upb 0 cparasitic c=3f
xwire_dn dn 0 cparasitic c=3f
xwire_dnb dnb 0 cparasitic c=3f
xwire_vctrl vctrl 0 cparasitic c=15f
xwire_fdiv fdiv 0 cparasitic c=5f
xwire_ipump ipump 0 cparasitic c=5f
xwire_iota iota 0 cparasitic c=5f
xwire_iofs iofs 0 cparasitic c=10f
xwire_itail itail 0 cparasitic c=10f

* oscillator and divider fitted at this corner, band {preset["band"]}
{behaviour}

.ic v(vctrl)={vctrl:.4f} v(vc1)={vctrl:.4f}{initial}
.option method=trap
.save v(refin) v(ref) v(fdiv) v(vctrl) v(vc1)
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop:.6e} 0 {limit}
wrdata {name}.txt v(refin) v(ref) v(fdiv) v(vctrl) v(vc1)
.endc
"""


def divider_delay(params):
    delay = float(params["div_delay_s"])
    if not 0 < delay < REFERENCE_PERIOD / RATIO:
        raise BenchError(f"fitted divider delay {params['div_delay_s']} s lies outside one oscillator period")
    return delay


def start_phase(preset, params):
    """Phase in divider cycles at time 0, so that the first divider edge comes one fitted
    divider delay after the start, as from d_fdiv."""
    volts, freqs = tuning(params, preset["band"])
    return -divider_delay(params) * float(np.interp(preset["vctrl"], volts, freqs)) / RATIO


def edge_marks(reference_delay, stop):
    """Breakpoints every MARK_STEP around each reference source edge."""
    offsets = np.arange(MARK_WINDOW[0], MARK_WINDOW[1] + MARK_STEP / 2, MARK_STEP)
    edges = np.arange(reference_delay, stop, REFERENCE_PERIOD)
    times = (edges[:, None] + offsets[None, :]).ravel()
    times = times[(times > 0) & (times < stop)]
    lines = [" ".join(f"{time:.6e} 0" for time in times[k:k + 8]) for k in range(0, times.size, 8)]
    return "pwl(0 0\n+ " + "\n+ ".join(lines) + ")"


def phase_divider(vdd, preset, params, reference_delay, stop, probing):
    """Divider phase as the charge of a 1 F capacitor, fed with the fitted frequency over the
    ratio, and fdiv as a steep tanh of its sine behind 50 ohm."""
    volts, freqs = tuning(params, preset["band"])
    table = ", ".join(f"{volt:g}, {freq / RATIO:.6e}" for volt, freq in zip(volts, freqs))
    text = f"""bphase 0 phase i=pwl(v(vctrl), {table})
cphase phase 0 1
bdivider fdivsource 0 v={vdd / 2:g}*(1+tanh({EDGE_GAIN}*sin(2*pi*v(phase))))
rdivider fdivsource fdiv 50"""
    if probing:
        return text, PROBE_STEP_LIMIT, PROBE_STEP_LIMIT
    return text + f"\nvmarks marks 0 {edge_marks(reference_delay, stop)}", f"{MARK_STEP * 1e12:g}p", SETTLING_STEP_LIMIT


def digital_divider(vdd, preset, params):
    volts, freqs = tuning(params, preset["band"])

    # the bridge's ramp reaches mid-supply half an edge after the divider's event
    delay = divider_delay(params) - BRIDGE_EDGE / 2 - 1e-12
    if delay <= 0:
        raise BenchError(f"fitted divider delay {params['div_delay_s']} s is shorter than the bridge's edge")
    return f"""aoscillator vctrl clock oscillator
.model oscillator d_osc(cntl_array=[{" ".join(f"{v:g}" for v in volts)}] freq_array=[{" ".join(f"{f:.6e}" for f in freqs)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adivider clock divided divider
.model divider d_fdiv(div_factor={RATIO} high_cycles={RATIO // 2} i_count=0 rise_delay={delay:.4e} fall_delay={delay:.4e})
abridge [divided] [fdiv] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise={BRIDGE_EDGE:.3e} t_fall={BRIDGE_EDGE:.3e})"""


def probe(folder, vdd, deck, name, stop=50e-9):
    """Runs the deck with the detector held off to find the divider's phase. Returns the
    probe's table, the reference edge that puts a divider edge one phase step behind it,
    and the delay from the reference source's setting to the buffered edge."""
    _, seconds = simulate(folder, f"{name}_probe", deck(5e-9, 1.0, stop, f"{name}_probe"))
    table = read_table(folder / f"{name}_probe.txt")
    source_edge = crossings(table["time"], table["v(refin)"], vdd / 2, "rise")[0]
    buffer_delay = edges(table, "v(ref)", vdd)[0] - source_edge
    divider_edges = edges(table, "v(fdiv)", vdd)
    later = divider_edges[divider_edges > stop / 2]
    if later.size == 0:
        raise BenchError(f"{name}: the divider gave no edge in the probe run")
    return table, later[0] - PHASE_STEP, buffer_delay + (source_edge - 5e-9), seconds


# runs


def fit(folder, vdd, *harnesses):
    """The block fit at this corner, with the model's harnesses built beside its runs."""
    from benches import fit as fitting
    from model import run as model

    builds = [lambda top=top: model.build(folder, top) for top in harnesses]
    params, _ = fitting.fit_blocks(folder, vdd, *builds)
    params_file = folder / "model.params"
    if not params_file.is_file():
        raise BenchError(f"the block fit wrote no {params_file}")
    return params, params_file


def settling_run(folder, vdd, params, preset, oscillator="phase"):
    name = "settling" if oscillator == "phase" else f"settling_{oscillator}"

    def deck(reference_delay, enable_time, stop, name, probing=False):
        return settling_deck(vdd, preset, params, reference_delay, enable_time, stop, name, oscillator, probing)

    _, first_reference, offset, probe_cpu = probe(folder, vdd, lambda *run: deck(*run, probing=True), name)
    reference_delay = first_reference - offset
    stop = first_reference + SETTLING_TIME + 1e-9
    _, run_cpu = simulate(folder, name, deck(reference_delay, first_reference - 3e-9, stop, name))
    table = read_table(folder / f"{name}.txt")
    errors = phase_errors(edges(table, "v(ref)", vdd), edges(table, "v(fdiv)", vdd))
    if oscillator == "phase":
        check_marks(errors, reference_delay)
    held = hold_cycles(errors[:, 1], HOLD_TOLERANCE, STATIC_PHASE_ERROR)
    settled = errors[-min(max(held, 1), 20):, 0]
    vctrl = float(np.mean(np.interp(settled, table["time"], table["v(vc1)"])))
    np.savetxt(folder / f"{name}_phase_error.txt", errors, header=f"reference_edge_s phase_error_s ({name} run)")
    return errors, {
        "hold_cycles": held,
        "settling_initial_error_ps": errors[0, 1] * 1e12,
        "settling_final_error_ps": errors[-1, 1] * 1e12,
        "settling_vctrl_v": vctrl,
        "settling_cpu_s": probe_cpu + run_cpu,
    }


def check_marks(errors, reference_delay):
    """Every divider edge must fall inside the fine-step window around its reference edge."""
    divider = errors[:, 0] + errors[:, 1]
    cycle = np.round((divider - reference_delay) / REFERENCE_PERIOD)
    lag = divider - reference_delay - cycle * REFERENCE_PERIOD
    outside = (lag < MARK_WINDOW[0]) | (lag > MARK_WINDOW[1])
    if np.any(outside):
        first = int(np.argmax(outside))
        raise BenchError(f"settling run: the divider edge at {divider[first]:.6e} s lies {lag[first] * 1e9:.2f} ns from its reference edge, "
                         f"outside the fine-step window of {MARK_WINDOW[0] * 1e9:g} to {MARK_WINDOW[1] * 1e9:g} ns")


def transistor_run(folder, vdd, preset, kvco):
    """Ten reference cycles on transistors from lock. The probe's ring frequency trims the
    preset vctrl onto the transistor ring, because a fit error of 0.1 % alone drifts the
    phase by 200 ps over the run; the divider edge found by the probe is moved to match.
    Lock is thus taken from the transistor ring itself, and the run does not wait for the
    settling run."""
    def deck(reference_delay, enable_time, stop, name):
        return transistor_deck(vdd, start_point, reference_delay, enable_time, stop, name)

    start_point = dict(preset)
    table, first_reference, offset, probe_cpu = probe(folder, vdd, deck, "transistors")
    oscillator = edges(table, "v(xpll.clk)", vdd)
    frequency = 1 / mean_period(oscillator[oscillator > 25e-9])
    target = REFERENCE_HZ * RATIO
    start_point["vctrl"] = preset["vctrl"] + (target - frequency) / kvco
    first_reference = (first_reference + PHASE_STEP) * frequency / target - PHASE_STEP

    stop = first_reference + TRANSISTOR_CYCLES * REFERENCE_PERIOD + 5e-9
    _, run_cpu = simulate(folder, "transistors", deck(first_reference - offset, first_reference - 3e-9, stop, "transistors"))
    table = read_table(folder / "transistors.txt")
    reference, divider, oscillator = (edges(table, name, vdd) for name in ("v(ref)", "v(fdiv)", "v(xpll.clk)"))
    errors = phase_errors(reference, divider)
    errors = errors[errors[:, 0] > first_reference - REFERENCE_PERIOD / 2]
    if errors.shape[0] < TRANSISTOR_CYCLES + 1:
        raise BenchError(f"the transistor run gave {errors.shape[0]} phase errors for {TRANSISTOR_CYCLES + 1} reference edges")
    first_divider = errors[0, 0] + errors[0, 1]
    counted = slip_count(divider[divider >= first_divider - 1e-12], oscillator, RATIO, TRANSISTOR_CYCLES)
    wrong = wrong_corrections(errors, table["time"], table["v(vctrl)"], CORRECTION_THRESHOLD, TRANSISTOR_CYCLES)
    power = supply_power(table["time"], table["i(vdd)"], vdd, errors[0, 0], errors[TRANSISTOR_CYCLES, 0])
    np.savetxt(folder / "transistor_phase_error.txt", errors, header="reference_edge_s phase_error_s (transistor run)")
    return errors, {
        "count_error": counted,
        "wrong_corrections": wrong,
        "power_mw": power * 1e3,
        "transistor_initial_error_ps": errors[0, 1] * 1e12,
        "transistor_probe_mhz": frequency / 1e6,
        "transistor_vctrl_v": start_point["vctrl"],
        "transistor_cpu_s": probe_cpu + run_cpu,
    }


def model_run(folder, params_file, preset, transistor_errors):
    from model import run as model

    start = cpu_now()
    step = float(transistor_errors[0, 1])
    response = np.asarray(model.step_response(folder, params_file, RATIO, preset["band"], preset["icp"], preset["vctrl"], step, TRANSISTOR_CYCLES), float)
    if response.ndim != 2 or response.shape[1] != 2:
        raise BenchError(f"the model's step response has shape {response.shape}, not rows of (edge, error)")
    np.savetxt(folder / "model_phase_error.txt", response, header="reference_edge_s phase_error_s (model run)")
    return {
        "step_error_pct": step_error(response[:, 1], transistor_errors[:, 1], step, COMPARED_CYCLES),
        "model_cpu_s": cpu_now() - start,
    }


def loop_bench(folder, vdd):
    """The settling run and the transistor run start from the same preset and run at once;
    the model then takes the transistor run's step at the model's own lock voltage."""
    start = cpu_now()
    params, params_file = fit(folder, vdd, "cold_tb", "step_tb")
    fit_cpu = cpu_now() - start
    preset, kvco = preset_codes(folder, params, params_file)
    report("block fit at this corner, codes from the logic in the model's cold start", {
        "band": preset["band"], "icp": preset["icp"], "vctrl_preset_v": preset["vctrl"], "kvco_mhz_v": kvco / 1e6, "fit_cpu_s": fit_cpu,
    })

    (_, settling), (errors, transistors) = together(lambda: settling_run(folder, vdd, params, preset),
                                                    lambda: transistor_run(folder, vdd, preset, kvco))
    report("settling run, oscillator and divider as a phase fitted at this corner, other blocks on transistors", settling)
    report("transistor run, every block on transistors, ten reference cycles from lock after a phase step", transistors)

    compared = model_run(folder, params_file, preset, errors)
    report("model run on the transistor run's phase step, against the transistor run", compared)
    report("whole bench", {"cpu_s": cpu_now() - start})


def reference_bench(folder, vdd):
    """The settling deck with the divider as a phase, and with d_osc and d_fdiv at a 5 ps step,
    from the same preset; the largest difference of their phase errors per reference cycle."""
    start = cpu_now()
    params, params_file = fit(folder, vdd, "cold_tb")
    preset, _ = preset_codes(folder, params, params_file)
    (phase, phase_figures), (digital, digital_figures) = together(lambda: settling_run(folder, vdd, params, preset, "phase"),
                                                                  lambda: settling_run(folder, vdd, params, preset, "digital"))
    cycles = min(len(phase), len(digital))
    difference = np.abs(phase[:cycles, 1] - digital[:cycles, 1])
    report("settling run, oscillator and divider as a phase", {f"phase_{name}": value for name, value in phase_figures.items()})
    report(f"settling run, d_osc and d_fdiv at a fixed {DIGITAL_STEP} step", {f"digital_{name}": value for name, value in digital_figures.items()})
    report("phase against d_osc, per reference cycle", {
        "largest_difference_ps": difference.max() * 1e12, "largest_difference_cycle": int(np.argmax(difference)), "compared_cycles": cycles,
        "cpu_s": cpu_now() - start,
    })


def full_bench(folder, vdd):
    """The whole 2 us loop on transistors from preset codes and voltages and a phase step."""
    start = cpu_now()
    params, params_file = fit(folder, vdd)
    preset, kvco = preset_codes(folder, params, params_file)

    def deck(reference_delay, enable_time, stop, name):
        return transistor_deck(vdd, preset, reference_delay, enable_time, stop, name)

    _, first_reference, offset, _ = probe(folder, vdd, deck, "loop")
    stop = first_reference + LOOP_TIME + 1e-9
    simulate(folder, "loop", deck(first_reference - offset, first_reference - 3e-9, stop, "loop"))
    table = read_table(folder / "loop.txt")
    reference, divider, oscillator = (edges(table, name, vdd) for name in ("v(ref)", "v(fdiv)", "v(xpll.clk)"))
    errors = phase_errors(reference, divider)
    held = hold_cycles(errors[:, 1], HOLD_TOLERANCE, STATIC_PHASE_ERROR)
    window = min(max(held, 20), len(errors) - 1)
    counted = count_error(errors[:, 0], oscillator, RATIO, window)
    begin, end = errors[-1 - window, 0], errors[-1, 0]
    power = supply_power(table["time"], table["i(vdd)"], vdd, begin, end)
    np.savetxt(folder / "phase_error.txt", errors, header="reference_edge_s phase_error_s (whole transistor loop)")
    report("whole loop on transistors, 2 us from preset codes and a phase step", {
        "band": preset["band"], "icp": preset["icp"], "vctrl_preset_v": preset["vctrl"], "kvco_mhz_v": kvco / 1e6,
        "initial_error_ps": errors[0, 1] * 1e12, "final_error_ps": errors[-1, 1] * 1e12,
        "hold_cycles": held, "count_error": abs(counted), "power_mw": power * 1e3,
        "fvco_mhz": 1e-6 / mean_period(oscillator[(oscillator >= begin) & (oscillator < end)]),
        "vctrl_final_v": float(np.interp(end, table["time"], table["v(vctrl)"])),
        "cpu_s": cpu_now() - start,
    })


# logic suites on the fit

LOGIC_SUITES = ROOT / "tests" / "cases" / "logic_suites.txt"
# the skewed processes run the ring near its typical speed, so they take the tt suites
PROCESS_SUITES = {"tt": "tt", "ss": "slow", "ff": "fast", "sf": "tt", "fs": "tt"}


def suite_corner(corner, process):
    """Corner whose typed parameter file the logic suites name: the corner itself, or for a
    corner without one (the crossings) the corner of its process."""
    if (ROOT / "tests" / "cases" / f"model_{corner}.params").is_file():
        return corner
    if process in PROCESS_SUITES:
        return PROCESS_SUITES[process]
    raise BenchError(f"no logic suites for corner {corner!r} of process {process!r}")


def fit_suites(text, corner, params_file):
    """The suite lines built on the corner's typed file, with the fitted file in its place."""
    typed = f"tests/cases/model_{corner}.params"
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and not words[0].startswith("#") and words[1] == typed:
            lines.append(" ".join([words[0], str(params_file), *words[2:]]))
    if not lines:
        raise BenchError(f"no logic suite runs on {typed}")
    return "\n".join(lines) + "\n"


def suite_failures(text, source="the logic bench"):
    """Failed checks of a logic bench or bring-up printout, which must end its PASS and FAIL
    lines with a failures line that agrees with them."""
    checks = [line.split()[1].rstrip(":") for line in text.splitlines() if line.startswith(("PASS ", "FAIL "))]
    failed = [line.split()[1].rstrip(":") for line in text.splitlines() if line.startswith("FAIL ")]
    totals = [line for line in text.splitlines() if line.startswith("failures = ")]
    if len(totals) != 1:
        raise BenchError(f"{source} printed {len(totals)} failures lines, not one")
    try:
        total = int(totals[0].split("=")[1])
    except ValueError:
        raise BenchError(f"unreadable {totals[0]!r} from {source}") from None
    if not checks or total != len(failed):
        raise BenchError(f"{source} printed {len(checks)} checks with {len(failed)} failed, and {totals[0]!r}")
    return failed, len(checks)


def logic_on_fit(folder, params_file):
    """The logic bench's suites of this corner through make logic-bench, on the fitted file."""
    corner = suite_corner(os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_PROCESS", ""))
    suites = folder / "logic_suites.txt"
    suites.write_text(fit_suites(LOGIC_SUITES.read_text(), corner, Path(params_file).resolve()))
    variables = os.environ | {"SIGNOFF_DIR": str((folder / "logic").resolve())}
    done = subprocess.run(["make", "-s", "logic-bench", f"LOGIC_SUITES={suites.resolve()}"], cwd=ROOT, env=variables,
                          capture_output=True, text=True)
    (folder / "logic_on_fit.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        reason = (done.stderr.strip().splitlines() or [f"exit code {done.returncode}"])[-1]
        raise BenchError(f"the logic bench on the fit stopped: {reason}")
    failed, checks = suite_failures(done.stdout)
    return corner, failed, checks, longest_lock_us(done.stdout), stepped_starts(done.stdout)


def longest_lock_us(text):
    """The longest lock time that the logic bench met over its suites, from its one line."""
    lines = [line for line in text.splitlines() if line.startswith("longest_lock_us = ")]
    if len(lines) != 1:
        raise BenchError(f"the logic bench printed {len(lines)} longest_lock_us lines, not one")
    try:
        value = float(lines[0].split("=")[1])
    except ValueError:
        raise BenchError(f"unreadable {lines[0]!r} from the logic bench") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"the logic bench's longest lock reads {lines[0]!r}")
    return value


def stepped_starts(text):
    """Starts of the logic bench's suites whose band check stepped a band, from its one total line."""
    lines = [line for line in text.splitlines() if line.startswith("stepped_starts = ")]
    if len(lines) != 1:
        raise BenchError(f"the logic bench printed {len(lines)} stepped_starts lines, not one")
    value = lines[0].split("=", 1)[1].strip()
    if not value.isdigit():
        raise BenchError(f"unreadable {lines[0]!r} from the logic bench")
    return int(value)


# bring-up on the fit

BRINGUP_STEPS = ("cold_16", "ratio_20", "ratio_16")


def bringup_value(text, check, pattern, limit):
    """The number that opens the one line of a check, read by pattern and below limit."""
    lines = [line for line in text.splitlines() if re.match(rf"(PASS|FAIL) {re.escape(check)}: ", line)]
    if len(lines) != 1:
        raise BenchError(f"the bring-up printed {len(lines)} {check} lines, not one")
    match = re.match(rf"(?:PASS|FAIL) {re.escape(check)}: {pattern}", lines[0])
    if not match or int(match.group(1)) >= limit:
        raise BenchError(f"unreadable {lines[0]!r} from the bring-up")
    return int(match.group(1))


def bringup_printout(text):
    """Failed checks and the number of checks of the bring-up printout, and the ratio, band and
    pump code of each step."""
    failed, checks = suite_failures(text, "the bring-up")
    steps = {}
    for step in BRINGUP_STEPS:
        steps[step] = {
            "ratio": int(step.rsplit("_", 1)[1]),
            "band": bringup_value(text, f"{step}_band", r"band (\d+), COUNT_LOW \d+ ", 16),
            "icp": bringup_value(text, f"{step}_icp", r"icp (\d+), trim law \d+,", 16),
        }
    return failed, checks, steps


def bringup_on_fit(folder, params_file):
    """sw/run.sh on the fitted file, with its Verilator build in the bench's folder."""
    variables = os.environ | {"SIGNOFF_DIR": str((folder / "bringup").resolve())}
    done = subprocess.run([str(ROOT / "sw" / "run.sh"), str(Path(params_file).resolve())], cwd=ROOT, env=variables,
                          capture_output=True, text=True)
    (folder / "bringup_on_fit.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        reason = (done.stderr.strip().splitlines() or [f"exit code {done.returncode}"])[-1]
        raise BenchError(f"the bring-up on the fit stopped: {reason}")
    return bringup_printout(done.stdout)


def bringup_loop(params, steps):
    """Bandwidth and phase margin at each step's band and code, at the band's lock voltage for
    the step's ratio, and their extremes over the steps."""
    from model import loopgain

    figures, bandwidths, margins = {}, [], []
    for step, codes in steps.items():
        vlock, _ = lock_voltage(params, codes["band"], codes["ratio"])
        loop = loopgain.loop_figures(params, codes["band"], codes["icp"], codes["ratio"], vlock)
        bandwidths.append(loop["fc_hz"] / 1e6)
        margins.append(loop["pm_deg"])
        figures |= {f"fit_bringup_{step}_band": codes["band"], f"fit_bringup_{step}_icp": codes["icp"],
                    f"fit_bringup_{step}_bw_mhz": bandwidths[-1]}
    return {"fit_bringup_bw_min_mhz": min(bandwidths), "fit_bringup_bw_max_mhz": max(bandwidths),
            "fit_bringup_pm_min_deg": min(margins)} | figures


# accepted control window

KVCO_WINDOW_CYCLES = 128
# The tap counts are taken from a Gray sample 2.5 cycles old, so the 128-cycle window opens
# 1.5 cycles after the tap is switched rather than after the 4 settling cycles.
KVCO_OPENING_CYCLES = 1.5
SETTLING_POINTS = 4001
# the logic's BAND_C0_HALVES, the ring's fixed capacitance in halves of the bank's unit
BAND_C0_HALVES = 19
BANK_RANGE_HZ = (0.8e9, 1.0e9)
HALVES_CHOICES = range(15, 24)


def band_halves(band):
    return BAND_C0_HALVES + 2 * band


def curve_hz(volts, freqs, vctrl):
    """The model's static curve: linear between the table's points, the end pieces extended,
    clipped at zero."""
    vctrl = np.asarray(vctrl, float)
    piece = np.clip(np.searchsorted(volts, vctrl) - 1, 0, len(volts) - 2)
    slope = (freqs[piece + 1] - freqs[piece]) / (volts[piece + 1] - volts[piece])
    return np.maximum(freqs[piece] + slope * (vctrl - volts[piece]), 0.0)


def curve_volts(volts, freqs, hz):
    """Control voltage at which the static curve gives hz, on the extended end pieces if need be."""
    piece = int(np.clip(np.searchsorted(freqs, hz) - 1, 0, len(freqs) - 2))
    slope = (freqs[piece + 1] - freqs[piece]) / (volts[piece + 1] - volts[piece])
    return float(volts[piece] + (hz - freqs[piece]) / slope)


def tap_count(volts, freqs, tap, previous, tau):
    """fcal count over the Kvco window after the preset moves from previous to tap with tau."""
    start = KVCO_OPENING_CYCLES * REFERENCE_PERIOD
    time = np.linspace(start, start + KVCO_WINDOW_CYCLES * REFERENCE_PERIOD, SETTLING_POINTS)
    hz = curve_hz(volts, freqs, tap + (previous - tap) * np.exp(-time / tau))
    return float(np.sum((hz[1:] + hz[:-1]) / 2 * np.diff(time))) / 8


def accepted_window(params):
    """Lowest and highest control voltage at which the check after the Kvco counts still accepts
    some band, with the counts taken as the model takes them (tap 1 to tap 0, then tap 0 to tap 2).
    A band is kept for a target between its low count less an eighth of the span and its high
    count plus an eighth. Outside that the logic steps one band toward the target and keeps the
    step while the counts scaled by the bank's ratio hold the target, so the new band's table
    decides the voltage there."""
    try:
        low_tap, middle_tap, high_tap, tau = (float(params[name]) for name in ("preset_v0", "preset_v1", "preset_v2", "preset_tau_s"))
    except KeyError as missing:
        raise BenchError(f"the fit has no {missing}") from None
    if not (0 < low_tap < middle_tap < high_tap and tau > 0):
        raise BenchError(f"taps {low_tap}, {middle_tap}, {high_tap} V and settling {tau} s cannot give a window")
    hz_per_count = 8 / (KVCO_WINDOW_CYCLES * REFERENCE_PERIOD)
    tables = [tuning(params, band) for band in range(16)]
    lows, highs = [], []
    for band, (volts, freqs) in enumerate(tables):
        count_low = tap_count(volts, freqs, low_tap, middle_tap, tau)
        count_high = tap_count(volts, freqs, high_tap, low_tap, tau)
        extension = (count_high - count_low) / 8
        lows.append(curve_volts(volts, freqs, hz_per_count * (count_low - extension)))
        highs.append(curve_volts(volts, freqs, hz_per_count * (count_high + extension)))

        # a step to a slower band, taken below the low count less an eighth
        if band < 15:
            ratio = band_halves(band) / band_halves(band + 1)
            if count_low * ratio < count_low - extension:
                lows.append(curve_volts(*tables[band + 1], hz_per_count * count_low * ratio))
        # a step to a faster band, taken above the high count plus an eighth
        if band > 0:
            ratio = band_halves(band) / band_halves(band - 1)
            if count_high * ratio > count_high + extension:
                highs.append(curve_volts(*tables[band - 1], hz_per_count * count_high * ratio))
    return min(lows), max(highs)


# bank ratio against the fit


def bank_ratio_error(params, halves=BAND_C0_HALVES):
    """Largest error in percent, signed, of the fitted ratio f(c - 1)/f(c) between adjacent bands
    against the bank's law (halves + 2c)/(halves + 2c - 2), with the band c and the control
    voltage where it falls. Only control voltages at which both bands run at 0.8 to 1.0 GHz count.

    The curves are the model's, straight between the table's levels. The ratio of two straight
    pieces is monotonic, so besides the table's levels it is taken where either band's curve
    meets 0.8 or 1.0 GHz, which finds its extremes over the whole range between the levels."""
    if not halves > 0:
        raise BenchError(f"the bank's fixed capacitance of {halves} halves is not positive")
    low_hz, high_hz = BANK_RANGE_HZ
    # keeps the crossings themselves inside against rounding
    slack = 1e-9
    worst = None
    for band in range(1, 16):
        volts, faster = tuning(params, band - 1)
        _, slower = tuning(params, band)
        levels = set(volts)
        for freqs in (faster, slower):
            levels |= {float(np.interp(edge, freqs, volts)) for edge in BANK_RANGE_HZ if freqs[0] < edge < freqs[-1]}
        levels = np.array(sorted(levels))
        fast_hz, slow_hz = np.interp(levels, volts, faster), np.interp(levels, volts, slower)
        inside = ((fast_hz >= low_hz * (1 - slack)) & (fast_hz <= high_hz * (1 + slack))
                  & (slow_hz >= low_hz * (1 - slack)) & (slow_hz <= high_hz * (1 + slack)))
        law = (halves + 2 * band) / (halves + 2 * band - 2)
        for level, error in zip(levels[inside], 100 * (fast_hz[inside] / slow_hz[inside] / law - 1)):
            if worst is None or abs(error) > abs(worst[0]):
                worst = (float(error), band, float(level))
    if worst is None:
        raise BenchError(f"no two adjacent bands run together between {low_hz / 1e9:g} and {high_hz / 1e9:g} GHz")
    return worst


def best_halves(fits, choices=HALVES_CHOICES):
    """The bank's fixed capacitance in halves that makes the largest bank-ratio error over
    the fits least, with that error (signed)."""
    if not fits:
        raise BenchError("no fit to choose the bank's fixed capacitance from")
    best = None
    for halves in choices:
        worst = max((bank_ratio_error(params, halves)[0] for params in fits), key=abs)
        if best is None or abs(worst) < abs(best[1]):
            best = (halves, worst)
    if best is None:
        raise BenchError("no choice of the bank's fixed capacitance")
    return best


def window_margin_mv(accepted, verified):
    """Least distance of the accepted window inside the verified one, negative where it reaches out."""
    (accepted_low, accepted_high), (verified_low, verified_high) = accepted, verified
    if not (accepted_low < accepted_high and verified_low < verified_high):
        raise BenchError(f"window {accepted} or {verified} has its ends swapped")
    return 1e3 * min(accepted_low - verified_low, verified_high - accepted_high)


def loop_summary(figures):
    """Least and greatest bandwidth and least phase margin over ratios 16 to 20."""
    try:
        bandwidths = [float(figures[f"bw_{ratio}_mhz"]) for ratio in RATIOS]
        margins = [float(figures[f"pm_{ratio}_deg"]) for ratio in RATIOS]
    except KeyError as missing:
        raise BenchError(f"the loop equations gave no figure {missing}") from None
    except (TypeError, ValueError) as error:
        raise BenchError(f"a figure of the loop equations is not a number: {error}") from None
    if not all(math.isfinite(number) for number in bandwidths + margins):
        raise BenchError(f"the loop equations gave bandwidths {bandwidths} MHz and phase margins {margins} deg")
    return {"bw_min_mhz": min(bandwidths), "bw_max_mhz": max(bandwidths), "pm_min_deg": min(margins)}


def trimmed_loop(folder, vdd, beside=None):
    """The block fit, the model's cold starts at ratios 16 to 20 and the loop equations at the
    codes that each cold start chose. beside(params, cold) runs as soon as the cold start at
    N = 20 has given its codes, beside the other ratios' cold starts, and its result is returned."""
    from model import loopgain
    from model import run as model

    def cold_start(ratio):
        cold = model.cold_start(folder, params_file, ratio)
        if cold["cal_error"] or not math.isfinite(cold["lock_s"]):
            raise BenchError(f"N = {ratio}: the model's cold start ended in a calibration error or without lock")
        return cold

    def other_ratios():
        return {ratio: cold_start(ratio) for ratio in RATIOS if ratio != RATIO}

    params, params_file = fit(folder, vdd, "cold_tb")
    starts = {RATIO: cold_start(RATIO)}
    if beside is None:
        aside, others = None, other_ratios()
    else:
        aside, others = together(lambda: beside(params, starts[RATIO]), other_ratios)
    starts |= others

    figures = {}
    for ratio in RATIOS:
        cold = starts[ratio]
        loop = loopgain.loop_figures(params, cold["band"], cold["icp"], ratio, cold["vctrl"])
        figures |= {
            f"band_{ratio}": cold["band"], f"icp_{ratio}": cold["icp"],
            f"bw_{ratio}_mhz": loop["fc_hz"] / 1e6, f"pm_{ratio}_deg": loop["pm_deg"],
            f"lock_{ratio}_us": cold["lock_s"] * 1e6, f"vctrl_{ratio}_v": cold["vctrl"],
        }
    return params, params_file, figures, aside


def gain_bench(folder, vdd):
    """The trimmed loop of the blocks bench without its noise budget, logic suites and window,
    so that a fault on the bandwidth reruns only this much at every corner."""
    start = cpu_now()
    _, _, figures, _ = trimmed_loop(folder, vdd)
    ratios = {name: value for name, value in figures.items() if not name.startswith("lock_")}
    report("loop equations over ratios 16 to 20 at the codes of the model's cold starts, on this corner's block fit",
           loop_summary(figures) | ratios)
    report("whole bench", {"cpu_s": cpu_now() - start})


def blocks_bench(folder, vdd):
    """The trimmed loop, and the noise budget at N = 20 alone (to keep its CPU inside the bench's
    budget), which runs as soon as that ratio's cold start has given its codes, beside the other
    ratios' cold starts."""
    from benches import noise_runs

    def noise_budget(params, cold):
        return noise_runs.noise_budget(folder, vdd, params, cold["band"], cold["icp"], RATIO, cold["vctrl"])

    start = cpu_now()
    params, params_file, figures, (budget, _) = trimmed_loop(folder, vdd, noise_budget)
    summary = {f"model_{name}": value for name, value in loop_summary(figures).items()}
    summary["model_lock_us"] = max(figures[f"lock_{ratio}_us"] for ratio in RATIOS)
    report("model (pll_analog with this corner's block fit) over ratios 16 to 20", summary | figures)

    corner, failed, checks, longest, stepped = logic_on_fit(folder, params_file)
    if failed:
        print(f"logic checks that fail on the fit: {' '.join(failed)}")
    report(f"logic bench suites of corner {corner} on this corner's block fit (model, Verilator)",
           {"fit_logic_failures": len(failed), "fit_logic_checks": checks, "fit_longest_lock_us": longest,
            "fit_logic_stepped": stepped})

    failed, checks, steps = bringup_on_fit(folder, params_file)
    if failed:
        print(f"bring-up checks that fail on the fit: {' '.join(failed)}")
    report("bring-up program (sw/run.sh) on this corner's block fit (model, Verilator), with the loop equations at each step's codes",
           {"fit_bringup_failures": len(failed), "fit_bringup_checks": checks} | bringup_loop(params, steps))

    accepted, verified = accepted_window(params), verified_window(vdd)
    report("control window that the band search accepts on this corner's block fit (model), inside the verified window", {
        "window_accepted_low_v": accepted[0], "window_accepted_high_v": accepted[1],
        "window_verified_low_v": verified[0], "window_verified_high_v": verified[1],
        "window_margin_mv": window_margin_mv(accepted, verified),
    })
    error, band, level = bank_ratio_error(params)
    halves, least = best_halves([params])
    report(f"steps between adjacent bands at 0.8 to 1.0 GHz against the bank's law with {BAND_C0_HALVES} halves, on this corner's block fit (model)", {
        "bank_ratio_error_pct": error, "bank_ratio_band": band, "bank_ratio_vctrl_v": level,
        "bank_ratio_best_halves": halves, "bank_ratio_best_error_pct": least,
    })
    sources = {f"noise_{name}": value for name, value in budget.items() if name != "rj_ps"}
    report(f"noise budget at N = {RATIO} from simulated sensitivities and device noise, an estimate", {"model_rj_ps": budget["rj_ps"]} | sources)
    report("whole bench", {"cpu_s": cpu_now() - start})


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=["blocks", "gain", "loop", "full", "reference"])
    bench = parser.parse_args().bench
    folder, vdd = environment()
    runs = {"blocks": blocks_bench, "gain": gain_bench, "loop": loop_bench, "full": full_bench, "reference": reference_bench}
    runs[bench](folder, vdd)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
