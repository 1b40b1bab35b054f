#!/usr/bin/env python3
"""Closed loop on transistors at one corner, run by signoff as the command bench loop."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ngspice import BenchError, environment, preamble, ring_kick, simulate, steps  # noqa: E402
from measure.lock import count_error, hold_cycles, phase_errors, supply_power  # noqa: E402
from measure.waves import WaveError, crossings, mean_period, read_table  # noqa: E402

BENCH_CELLS = ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_buf_1", "sg13g2_buf_16"]

REFERENCE_HZ = 50e6
RATIO = 20
TARGET_HZ = REFERENCE_HZ * RATIO
PHASE_STEP = 1e-9
RUN_TIME = 2e-6
HOLD_TOLERANCE = 20e-12
LOCK_WINDOW = (0.35, 0.85)
ICP_CODE = 6
STEP = "20p"


def sources(vdd, band, ratio_code):
    """Tie cells for the codes that the logic holds during the run."""
    bits = {f"b{k}": band >> k & 1 for k in range(4)}
    bits |= {f"icp{k}": ICP_CODE >> k & 1 for k in range(4)}
    bits |= {f"p{k}": ratio_code >> k & 1 for k in range(4)}
    bits |= {"pd": 0, "byp": 0, "preset": 0, "psel0": 1, "psel1": 0}
    lines = ["xtie_high high vdd 0 sg13g2_tiehi", "xtie_low low vdd 0 sg13g2_tielo"]
    return lines, {name: ("high" if value else "low") for name, value in bits.items()}


SEGMENT = 40e-9


def sweep(folder, vdd, points, name):
    """Frequency of the vco with its bias and its divider load at each (band, vctrl) point, one segment each."""
    body = preamble(["sg13g2_buf_1", "sg13g2_tielo"])
    bands = [band for band, _ in points]
    body += f"""
vdd vdd 0 {vdd:g}
vset vset 0 {steps([volts for _, volts in points], SEGMENT)}
xsource vset vctrl 0 rppd w=2u l=10u
xtie_low low vdd 0 sg13g2_tielo
xbias vdd 0 low ipump iota iofs bias
xload_pump ipump 0 sink
xload_ota iota 0 sink
"""
    for bit in range(4):
        body += f"vb{bit} b{bit}s 0 {steps([vdd * (band >> bit & 1) for band in bands], SEGMENT)}\n"
        body += f"xbuf{bit} b{bit} b{bit}s vdd 0 sg13g2_buf_1\n"
    body += f"""xvco vdd 0 vctrl iofs low b0 b1 b2 b3 clk vco
xdivider vdd 0 clk low low low low fdiv fcal divider
.subckt sink in vss
xm1 in in vss vss sg13_lv_nmos w=2u l=0.5u
.ends sink
.ic {ring_kick(vdd, "xvco")}
.option method=trap
.save v(clk)
.control
set wr_singlescale
set wr_vecnames
tran {STEP} {len(points) * SEGMENT:.4e} 0 {STEP}
wrdata {name}.txt v(clk)
.endc
"""
    _, seconds = simulate(folder, name, body)
    table = read_table(folder / f"{name}.txt")
    rising = edges(table, "v(clk)", vdd)
    found = {}
    for index, point in enumerate(points):
        inside = rising[(rising > index * SEGMENT + 15e-9) & (rising < (index + 1) * SEGMENT)]
        found[point] = 1 / mean_period(inside)
    return found, seconds


def fit_lock(folder, vdd):
    """Band nearest the target at the window's middle, from 1/f linear in the band code, and the control voltage of the target in it."""
    low, middle, high = LOCK_WINDOW[0] + 0.1, sum(LOCK_WINDOW) / 2, LOCK_WINDOW[1] - 0.1
    ends, cpu = sweep(folder, vdd, [(0, middle), (15, middle)], "sweep_ends")
    fastest, slowest = ends[(0, middle)], ends[(15, middle)]
    share = (1 / TARGET_HZ - 1 / fastest) / (1 / slowest - 1 / fastest)
    band = int(np.clip(round(15 * share), 0, 15))
    for _ in range(3):
        fine, seconds = sweep(folder, vdd, [(band, low), (band, middle), (band, high)], f"sweep_band{band}")
        cpu += seconds
        volts = np.array([low, middle, high])
        freqs = np.array([fine[(band, volts_)] for volts_ in volts])
        if np.any(np.diff(freqs) <= 0):
            raise BenchError(f"band {band}: frequency does not rise with vctrl: {freqs}")
        slope, offset = np.polyfit(volts, freqs, 1)
        vlock = float((TARGET_HZ - offset) / slope)
        if vlock < LOCK_WINDOW[0] + 0.05 and band < 15:
            band += 1
        elif vlock > LOCK_WINDOW[1] - 0.05 and band > 0:
            band -= 1
        else:
            return band, vlock, float(slope), cpu
    return band, vlock, float(slope), cpu


def loop_deck(vdd, band, vlock, reference_delay, enable_time, stop, name):
    ties, nets = sources(vdd, band, RATIO - 16)
    ports = "ref {pd} {byp} {b0} {b1} {b2} {b3} {icp0} {icp1} {icp2} {icp3} {p0} {p1} {p2} {p3} en {preset} {psel0} {psel1} clk_out fdiv fcal vctrl".format(**nets)
    half = 0.5 / REFERENCE_HZ
    return preamble(BENCH_CELLS) + f"""
vdd vdd 0 {vdd:g}
vbench vbench 0 {vdd:g}
vref refsource 0 pulse(0 {vdd:g} {reference_delay:.6e} 100p 100p {half - 100e-12:.6e} {2 * half:.6e})
rsource refsource refin 50
xref_buffer ref refin vbench 0 sg13g2_buf_1
ven ensource 0 pulse(0 {vdd:g} {enable_time:.6e} 100p 100p 1 2)
xen_buffer en ensource vbench 0 sg13g2_buf_1
{chr(10).join(ties)}
xpll vdd 0 {ports} pll
xtree tree clk_out vbench 0 sg13g2_buf_16
xwire_tree clk_out 0 cparasitic c=100f
.ic v(vctrl)={vlock:.4f} v(xpll.vc1)={vlock:.4f} {ring_kick(vdd)}
.option method=trap
.save v(refin) v(ref) v(fdiv) v(xpll.clk) v(vctrl) v(clk_out) i(vdd)
.control
set wr_singlescale
set wr_vecnames
tran {STEP} {stop:.6e} 0 {STEP}
wrdata {name}.txt v(refin) v(ref) v(fdiv) v(xpll.clk) v(vctrl) v(clk_out) i(vdd)
.endc
"""


def edges(table, name, vdd):
    return crossings(table["time"], table[name], vdd / 2, "rise", hysteresis=0.1 * vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    folder, vdd = environment()
    cpu = 0.0

    band, vlock, kvco, seconds = fit_lock(folder, vdd)
    cpu += seconds
    if not LOCK_WINDOW[0] <= vlock <= LOCK_WINDOW[1]:
        raise BenchError(f"band {band} reaches {TARGET_HZ / 1e6:g} MHz only at {vlock:.3f} V, outside the control window")

    # the probe runs open (detector held off) to find the divider's phase
    probe_stop = 50e-9
    _, seconds = simulate(folder, "probe", loop_deck(vdd, band, vlock, 5e-9, 1.0, probe_stop, "probe"))
    cpu += seconds
    probe = read_table(folder / "probe.txt")
    source_edge = crossings(probe["time"], probe["v(refin)"], vdd / 2, "rise")[0]
    buffer_delay = edges(probe, "v(ref)", vdd)[0] - source_edge
    divider_edges = edges(probe, "v(fdiv)", vdd)
    later = divider_edges[divider_edges > 25e-9]
    if later.size == 0:
        raise BenchError("the divider gave no edge in the probe run")
    first_reference = later[0] - PHASE_STEP
    reference_delay = first_reference - buffer_delay - (source_edge - 5e-9)
    stop = first_reference + RUN_TIME + 1e-9

    _, seconds = simulate(folder, "loop", loop_deck(vdd, band, vlock, reference_delay, first_reference - 3e-9, stop, "loop"))
    cpu += seconds
    table = read_table(folder / "loop.txt")
    reference, divider, oscillator = edges(table, "v(ref)", vdd), edges(table, "v(fdiv)", vdd), edges(table, "v(xpll.clk)", vdd)
    errors = phase_errors(reference, divider)
    held = hold_cycles(errors[:, 1], HOLD_TOLERANCE)
    window = max(held, 20)
    counted = count_error(errors[:, 0], oscillator, RATIO, min(window, len(errors) - 1))
    start, end = errors[-1 - min(window, len(errors) - 1), 0], errors[-1, 0]
    power = supply_power(table["time"], table["i(vdd)"], vdd, start, end)
    period = mean_period(oscillator[(oscillator >= start) & (oscillator < end)])

    figures = {
        "band": band, "vctrl_preset_v": vlock, "kvco_mhz_v": kvco / 1e6,
        "initial_error_ps": errors[0, 1] * 1e12, "final_error_ps": errors[-1, 1] * 1e12,
        "hold_cycles": held, "count_error": abs(counted), "power_mw": power * 1e3,
        "fvco_mhz": 1e-6 / period, "vctrl_final_v": float(np.interp(end, table["time"], table["v(vctrl)"])),
        "cpu_s": cpu,
    }
    np.savetxt(folder / "phase_error.txt", errors, header="reference_edge_s phase_error_s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
