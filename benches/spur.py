#!/usr/bin/env python3
"""Reference spur at one corner, run by signoff as the command bench spur.

The ring does not run with the pump. A short ring sweep over the control window
that the benches verify at the bench's supply gives the lock voltage of each
band at every ratio it reaches there, and its local gain. The detector,
pump and filter, with the v2i as load, then run with ref and fdiv aligned at
those voltages over every pump code, and the ripple at the reference frequency
on vctrl is taken over one cycle with the drift removed. The net charge of each
cycle is then the pump's mismatch. In lock a static phase error cancels that
charge, so a locked loop has less ripple than this bench reads.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ngspice import BenchError, environment, preamble, ring_kick, simulate  # noqa: E402
from benches.ring_segments import expected_period  # noqa: E402
from measure.spur import fref_amplitude, lock_points, spur_dbc, worst  # noqa: E402
from measure.waves import WaveError, crossings, mean_period, read_table  # noqa: E402

REFERENCE_HZ = 50e6
CYCLE = 1 / REFERENCE_HZ
RATIOS = range(16, 21)
WINDOW = (0.35, 0.85)
# inner sweep levels as shares of the verified window
INNER_SHARES = (0.25, 0.5, 0.75)
CODES = 16
# Gray order within each half of the code, bit 3 turned on only while c1 is held
ORDER = [8, 9, 11, 10, 14, 15, 13, 12, 4, 5, 7, 6, 2, 3, 1, 0]

# ring sweep
SWEEP_START = 22e-9
SWEEP_SETTLE = 2e-9
SWEEP_PERIODS = 3
PERIOD_MARGIN = 1.25
MEASURED_MARGIN = 1.1

# pump runs, in reference cycles
# A trim bit that turns on pulls the pump's reference aside while its gate line
# charges, for up to five cycles at the slow corner and longer for a wider bit.
# A bit that turns off settles within one.
HOLD_CYCLES = 2
FIRST_SETTLE_CYCLES = 4
SETTLE_OFF_CYCLES = 1
SETTLE_ON_CYCLES = {0: 3, 1: 4, 2: 5, 3: 6}
MEASURE_CYCLES = 1
MERGE_SPAN = 0.06
# the reference rises 5 ns into each cycle; windows, codes and holds switch half a cycle later
EDGE_TIME = 5e-9
QUIET_TIME = EDGE_TIME + CYCLE / 2
CODE_LEAD = 0.2e-9

SWEEP_CELLS = ["sg13g2_tielo", "sg13g2_buf_1", "sg13g2_inv_2"]
PUMP_CELLS = ["sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_4"]


def verified_window(vdd):
    """Control window that the benches verify at a supply: 0.35 to 0.85 V, widened with 10 mV to
    spare to the window that the band search accepts where that reaches further. The search
    accepts a band between its ladder taps at 2/6 and 4/6 of vdd extended by an eighth of
    their span, so its window follows the supply (0.33 V at 1.14 V, 0.89 V at 1.26 V)."""
    return min(WINDOW[0], 7 * vdd / 24 - 0.01), max(WINDOW[1], 17 * vdd / 24 + 0.01)


def inner_levels(window):
    low, high = window
    return tuple(round(low + share * (high - low), 4) for share in INNER_SHARES)


def pwl(points, per_line=8):
    """PWL source text from (time, level) corners, continued over lines."""
    pairs = [f"{time:.6e} {level:.6g}" for time, level in points]
    lines = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def clock(vdd, stop, edge=100e-12):
    """Corners of the reference, rising EDGE_TIME into each cycle, with a 50 % duty cycle."""
    points, start = [(0.0, 0.0)], EDGE_TIME
    while start < stop:
        points += [(start, 0.0), (start + edge, vdd), (start + CYCLE / 2, vdd), (start + CYCLE / 2 + edge, 0.0)]
        start += CYCLE
    return points


def held(levels, starts, edge=100e-12):
    """Corners of a waveform that takes each level from its start time on."""
    points = [(0.0, levels[0])]
    for level, previous, start in zip(levels[1:], levels, starts[1:]):
        points += [(start - edge, previous), (start, level)]
    return points


def sweep_plan(points, periods=None):
    """[(band, volts, start, finish)], each segment long enough for the slowest crossing or for a measured period."""
    plan, time = [], SWEEP_START
    for band, volts in points:
        if periods and band in periods:
            period = MEASURED_MARGIN * periods[band]
        else:
            period = PERIOD_MARGIN * expected_period(band, volts)
        length = SWEEP_SETTLE + (SWEEP_PERIODS + 1) * period
        plan.append((band, volts, time, time + length))
        time += length
    return plan


def ring_sweep(folder, vdd, points, name, temperature=None, periods=None):
    """{(band, volts): Hz} of the vco with its bias, one segment a point, at the corner's or the given temperature."""
    plan = sweep_plan(sorted(points), periods)
    starts = [start for _, _, start, _ in plan]
    deck = "ring sweep\n" + preamble(SWEEP_CELLS, parents=["vco"])
    if temperature is not None:
        deck += f".temp {temperature:g}\n"
    deck += f"""
vsupply vdd 0 {vdd:g}
xpowerup low vdd 0 sg13g2_tielo
xbias vdd 0 low ipump iota iofs bias
xpump_ref ipump ipump 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xbuffer_ref iota iota 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xwire_iofs iofs 0 cparasitic c=10f
vbypass bypass_in 0 pwl(0 {vdd:g} 12n {vdd:g} 12.1n 0)
xbuffer_byp byp bypass_in vdd 0 sg13g2_buf_1
vcontrol control 0 {pwl(held([volts for _, volts, _, _ in plan], starts))}
xsource control vctrl 0 rppd w=2u l=20u
xwire_vctrl vctrl 0 cparasitic c=15f
"""
    for bit in range(4):
        levels = [vdd * (band >> bit & 1) for band, _, _, _ in plan]
        deck += f"vband{bit} band{bit} 0 {pwl(held(levels, [start - 0.3e-9 for start in starts]))}\n"
        deck += f"xbuffer{bit} b{bit} band{bit} vdd 0 sg13g2_buf_1\n"
    deck += f"""xvco vdd 0 vctrl iofs byp b0 b1 b2 b3 clk vco
xload clk_load clk vdd 0 sg13g2_inv_2
xwire_clk clk 0 cparasitic c=10f
xwire_load clk_load 0 cparasitic c=5f
.ic {ring_kick(vdd, "xvco")}
.option method=trap
.save v(xvco.op3) v(xvco.on3)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {plan[-1][3]:.5e} 0 20p
wrdata {name}.txt v(xvco.op3) v(xvco.on3)
.endc
.end
"""
    _, seconds = simulate(folder, name, deck)
    table = read_table(folder / f"{name}.txt")
    time = next(iter(table.values()))
    ring = table["v(xvco.op3)"] - table["v(xvco.on3)"]
    rising = crossings(time, ring, 0.0, "rise", hysteresis=0.05)
    found = {}
    for band, volts, start, finish in plan:
        inside = rising[(rising > start + SWEEP_SETTLE) & (rising < finish)]
        if inside.size < 3:
            raise BenchError(f"{name}: band {band} at {volts:g} V gave {inside.size} edges, too few for a frequency")
        found[band, volts] = 1 / mean_period(inside)
    return found, seconds


def settle_cycles(previous, code):
    """Reference cycles to wait after a change of pump code."""
    turned_on = code & ~previous
    return SETTLE_ON_CYCLES[turned_on.bit_length() - 1] if turned_on else SETTLE_OFF_CYCLES


def pump_plan(count):
    """Group starts, code changes [(time, code)], the measuring window of each (group, code) and the stop time."""
    groups, changes, windows, time = [], [(0.0, ORDER[0])], {}, QUIET_TIME
    for index in range(count):
        groups.append(time)
        if index:
            changes.append((time + CODE_LEAD, ORDER[0]))
        time += (HOLD_CYCLES + FIRST_SETTLE_CYCLES) * CYCLE
        for previous, code in zip([None] + ORDER, ORDER):
            if previous is not None:
                changes.append((time + CODE_LEAD, code))
                time += settle_cycles(previous, code) * CYCLE
            windows[index, code] = time
            time += MEASURE_CYCLES * CYCLE
    return groups, changes, windows, time


def pump_ripple(folder, vdd, voltages, name):
    """{(group, code): V} ripple amplitude at the reference with ref and fdiv aligned, and each group's mean vctrl."""
    groups, changes, windows, stop = pump_plan(len(voltages))
    code_starts = [time for time, _ in changes]
    code_values = [code for _, code in changes]
    switched = [start + CODE_LEAD for start in groups]
    hold = [(0.0, vdd)]
    for start in switched[1:]:
        hold += [(start - 100e-12, 0.0), (start, vdd)]
    for start in switched:
        hold += [(start + HOLD_CYCLES * CYCLE - 100e-12, vdd), (start + HOLD_CYCLES * CYCLE, 0.0)]
    hold.sort()
    deck = "pump ripple\n" + preamble(PUMP_CELLS, parents=[]) + f"""
vsupply vdd 0 {vdd:g}

* static levels through buffers, because a tie cell's inner node stopped the slow corner
vlow lowsource 0 0
vhigh highsource 0 {vdd:g}
xlowbuf low lowsource vdd 0 sg13g2_buf_1
xhighbuf high highsource vdd 0 sg13g2_buf_1

* one 50 mhz source for ref and fdiv
* Its edges are written out, because a pulse source stopped the slow corner at a
* reference edge after about 2 us.
vclk clksource 0 {pwl(clock(vdd, stop + 1e-9))}
rclk clksource clk 1k
xwire_clk clk 0 cparasitic c=10f
xrefbuf ref clk vdd 0 sg13g2_buf_1
xfdivbuf fdiv clk vdd 0 sg13g2_buf_1
"""
    for bit in range(4):
        levels = [vdd * (code >> bit & 1) for code in code_values]
        deck += f"vcode{bit} code{bit} 0 {pwl(held(levels, code_starts))}\n"
        deck += f"xcodebuf{bit} icp{bit} code{bit} vdd 0 sg13g2_buf_1\n"
    deck += f"""
* c1 held at each lock voltage, vctrl follows through the zero resistor
* The switch is twice that of the pump bench, because at the slow corner a
* 20 ns hold left c1 up to 37 mV short of a 0.12 v step.
vset vset 0 {pwl(held(list(voltages), switched))}
vhold hold 0 {pwl(hold)}
xholdbuf holdp hold vdd 0 sg13g2_buf_4
xholdinv holdn holdp vdd 0 sg13g2_inv_4
xmsetn vc1 holdp vset 0 sg13_lv_nmos w=40u l=0.13u ng=8
xmsetp vc1 holdn vset vdd sg13_lv_pmos w=80u l=0.13u ng=16

xbias vdd 0 low ipump iota iofs bias
xpfd vdd 0 ref fdiv high up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vctrl icp0 icp1 icp2 icp3 low low low ipump iota chargepump
xlf vctrl vc1 0 loopfilter
xv2i vdd 0 vctrl iofs low itail v2i

* gear and a 2 ns step limit, as in the pump bench, because trap stopped at clock edges
* KLU is left off because it stopped the slow corner at a reference edge.
.option method=gear
.save v(vctrl)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4n {stop + 1e-9:.5e} 0 2n
wrdata {name}.txt v(vctrl)
.endc
.end
"""
    _, seconds = simulate(folder, name, deck)
    table = read_table(folder / f"{name}.txt")
    time = next(iter(table.values()))
    vctrl = table["v(vctrl)"]
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the transient stopped at {time[-1]:g} s, before {stop:g} s")
    ripple, levels = {}, {}
    for (group, code), start in windows.items():
        ripple[group, code] = fref_amplitude(time, vctrl, REFERENCE_HZ, start, MEASURE_CYCLES)
        inside = (time >= start) & (time <= start + MEASURE_CYCLES * CYCLE)
        levels.setdefault(group, []).append(float(np.mean(vctrl[inside])))
    return ripple, {group: float(np.mean(values)) for group, values in levels.items()}, seconds


def merged(voltages):
    """Run voltages, one for each cluster of lock voltages that spans at most MERGE_SPAN, and the run of each key."""
    clusters = []
    for key, volts in sorted(voltages.items(), key=lambda item: item[1]):
        if clusters and volts - voltages[clusters[-1][0]] <= MERGE_SPAN:
            clusters[-1].append(key)
        else:
            clusters.append([key])
    levels, owner = [], {}
    for index, keys in enumerate(clusters):
        spread = [voltages[key] for key in keys]
        levels.append((min(spread) + max(spread)) / 2)
        owner |= {key: index for key in keys}
    return levels, owner


def main():
    folder, vdd = environment()
    targets = [ratio * REFERENCE_HZ for ratio in RATIOS]
    window = verified_window(vdd)
    cpu = 0.0

    # window ends, then the inner levels of the bands that reach a target
    ends, seconds = ring_sweep(folder, vdd, [(band, volts) for band in range(16) for volts in window], "sweep_ends")
    cpu += seconds
    reaching = [band for band in range(16) if ends[band, window[0]] <= targets[-1] and ends[band, window[1]] >= targets[0]]
    if not reaching:
        raise BenchError(f"no band reaches 800 to 1000 MHz inside {window[0]:.4f} to {window[1]:.4f} V")
    periods = {band: 1 / ends[band, window[0]] for band in reaching}
    inner, seconds = ring_sweep(folder, vdd, [(band, volts) for band in reaching for volts in inner_levels(window)], "sweep_inner",
                                periods=periods)
    cpu += seconds
    sweep = {band: [(volts, hz) for (swept, volts), hz in (ends | inner).items() if swept == band] for band in reaching}
    locks, unlocked = lock_points(sweep, targets, window)
    unlocked = sorted(set(unlocked) | (set(range(16)) - set(reaching)))
    if not locks:
        raise BenchError(f"no band holds a target inside {window[0]:.4f} to {window[1]:.4f} V")

    # ripple over codes at the lock voltages
    levels, owner = merged({key: volts for key, (volts, _) in locks.items()})
    ripple, means, seconds = pump_ripple(folder, vdd, levels, "pump_ripple")
    cpu += seconds

    spurs = {}
    for (band, target), (_, gain) in locks.items():
        for code in range(CODES):
            spurs[band, round(target / REFERENCE_HZ), code] = spur_dbc(gain, ripple[owner[band, target], code], REFERENCE_HZ)
    (worst_band, worst_ratio, worst_code), worst_dbc = worst(spurs)

    print(f"window_low_v = {window[0]:.4f}")
    print(f"window_high_v = {window[1]:.4f}")
    for band in unlocked:
        print(f"band {band} reaches no ratio of 16 to 20 inside {window[0]:.4f} to {window[1]:.4f} V")
    for (band, target), (volts, gain) in sorted(locks.items()):
        ratio = round(target / REFERENCE_HZ)
        print(f"lock_b{band}_n{ratio}_v = {volts:.4f}")
        print(f"kvco_b{band}_n{ratio}_mhz_v = {gain / 1e6:.1f}")
        print(f"vctrl_run_b{band}_n{ratio}_v = {means[owner[band, target]]:.4f}")
        print(f"spur_b{band}_n{ratio}_dbc = {max(spurs[band, ratio, code] for code in range(CODES)):.2f}")
    for code in range(CODES):
        print(f"ripple_code{code}_uv = {1e6 * max(ripple[group, code] for group in range(len(levels))):.1f}")
        print(f"spur_code{code}_dbc = {max(value for key, value in spurs.items() if key[2] == code):.2f}")
    print(f"spur_worst_band = {worst_band}")
    print(f"spur_worst_ratio = {worst_ratio}")
    print(f"spur_worst_code = {worst_code}")
    print(f"spur_dbc = {worst_dbc:.2f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
