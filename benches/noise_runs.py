#!/usr/bin/env python3
"""ngspice runs behind the noise budget: charge kicks into the running ring, and .noise of the ring, tail, pump and filter."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ngspice import BenchError, environment, preamble, ring_kick, simulate, together  # noqa: E402
from measure.waves import WaveError, crossings, read_table  # noqa: E402
from model import noise  # noqa: E402

BENCH_CELLS = ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_2"]
RING_NODES = ("op1", "on1", "op2", "on2", "op3", "on3")
TAIL_NODES = ("xs1.tail", "xs2.tail", "xs3.tail")
KICKED = "op1"
KICKED_STAGE = "xs1"
KICKED_PORT = "outp"

# kick run
KICKS = 30
KICK_PERIODS = 5
KICK_CHARGE = 0.25e-15
DOUBLES = 12
# two transients at once: the node kicks with the doubles that check their
# linearity, and the pair kicks; the first gives the bias levels
KICK_RUNS = {"kicks": ("node", "double"), "kicks_pair": ("pair",)}
KICK_RISE = 5e-12
SETTLE = 12e-9
STEPS_PER_PERIOD = 200
WALK = 1.5

# period run
PERIOD_RUN = 15e-9
PERIOD_CYCLES = 8
SMALLEST_SWING = 0.2

# bias points and spectra
BIAS_POINTS = 16
NOISE_DECADE = 4
NOISE_HZ = (1e3, 1e10)
TAIL_STEP_V = 0.025
# where the tail's noise weighs most in the locked loop, near its crossover
BREAKDOWN_HZ = (300e3, 3e6)


def vco_bench(vdd, band, vctrl):
    """The vco with its bias at one band and control voltage, loaded as in the loop."""
    bits = " ".join("high" if band >> bit & 1 else "low" for bit in range(4))
    return f"""
vdd vdd 0 {vdd:g}
vset vset 0 {vctrl:.5f}
xsource vset vctrl 0 rppd w=2u l=10u
xtie_high high vdd 0 sg13g2_tiehi
xtie_low low vdd 0 sg13g2_tielo
xbias vdd 0 low ipump iota iofs bias
xload_pump ipump 0 sink
xload_ota iota 0 sink
xwire_iofs iofs 0 cparasitic c=10f
xvco vdd 0 vctrl iofs low {bits} clk vco
xload clk_load clk vdd 0 sg13g2_inv_2
xwire_clk clk 0 cparasitic c=10f
xwire_load clk_load 0 cparasitic c=5f
.subckt sink in vss
xm1 in in vss vss sg13_lv_nmos w=2u l=0.5u
.ends sink
"""


def kick_times(period, kinds=("node", "pair", "double")):
    """Start of each kick of the kinds given (node, pair and double node kicks) in one run.

    The kinds follow in turn, the single kinds alternating and the doubles last,
    KICK_PERIODS cycles apart. Within each kind the kicks step WALK / count of
    a cycle, so a kind walks one and a half times around the cycle. The extra
    half keeps the walk closed when the period drifts some tenths of a percent
    from the one measured before the run.
    """
    plan = {"node": (KICKS, 0.0), "pair": (KICKS, 0.5), "double": (DOUBLES, 0.25)}
    if not kinds or any(kind not in plan for kind in kinds):
        raise BenchError(f"kick kinds are node, pair and double, not {kinds}")
    singles = [kind for kind in plan if kind in kinds and kind != "double"]
    slots = {kind: len(singles) * np.arange(KICKS) + index for index, kind in enumerate(singles)}
    if "double" in kinds:
        slots["double"] = len(singles) * KICKS + np.arange(DOUBLES)
    return {kind: SETTLE + period * (KICK_PERIODS * slots[kind] + np.mod(WALK / plan[kind][0] * np.arange(plan[kind][0]) + plan[kind][1], 1.0))
            for kind in slots}


def kick_source(times, scale=1.0):
    peak = scale * KICK_CHARGE / KICK_RISE
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + KICK_RISE, peak), (start + 2 * KICK_RISE, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def ring_period(folder, vdd, band, vctrl):
    """Mean period of the free-running ring over the cycles after SETTLE, and the CPU seconds of the run."""
    step = 1e-9 / STEPS_PER_PERIOD
    nodes = [f"v(xvco.{KICKED})", "v(xvco.on1)"]
    deck = preamble(BENCH_CELLS) + vco_bench(vdd, band, vctrl) + f"""
.ic {ring_kick(vdd, "xvco")}
.option method=trap
.save {" ".join(nodes)}
.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {SETTLE + PERIOD_RUN:.6e} 0 {step:.4e}
wrdata period.txt {" ".join(nodes)}
.endc
.end
"""
    _, seconds = simulate(folder, "noise_period", deck)
    return read_period(Path(folder) / "period.txt", band, vctrl), seconds


def read_period(path, band, vctrl):
    try:
        table = read_table(path)
        difference = table[f"v(xvco.{KICKED})"] - table["v(xvco.on1)"]
        rising = crossings(table["time"], difference, 0.0, "rise", hysteresis=0.05)
    except (WaveError, KeyError) as error:
        raise BenchError(f"period run: {error}") from None
    late = table["time"] >= SETTLE
    swing = float(np.ptp(difference[late])) if np.any(late) else 0.0
    rising = rising[rising >= SETTLE]
    if rising.size < PERIOD_CYCLES + 1 or swing < SMALLEST_SWING:
        raise BenchError(f"the ring does not oscillate at band {band}, vctrl {vctrl:.4f} V: {max(rising.size - 1, 0)} cycles"
                         f" of {swing:.3f} V in {PERIOD_RUN * 1e9:g} ns")
    return float((rising[-1] - rising[0]) / (rising.size - 1))


def kick_deck(vdd, band, vctrl, period, name, kinds):
    """Node kicks go from ground into the kicked output. Pair kicks go from the
    stage's tail into the same output, across the pair device whose drain it is."""
    times = kick_times(period, kinds)
    stop = max(kicks[-1] for kicks in times.values()) + (KICK_PERIODS + 1) * period
    step = period / STEPS_PER_PERIOD
    nodes = [f"v(xvco.{node})" for node in RING_NODES + TAIL_NODES]
    sources = {"node": f"ikick_node 0 xvco.{KICKED}", "double": f"ikick_double 0 xvco.{KICKED}",
               "pair": f"ikick_pair xvco.{KICKED_STAGE}.tail xvco.{KICKED}"}
    kicks = "\n".join(f"{sources[kind]} {kick_source(times[kind], 2.0 if kind == 'double' else 1.0)}" for kind in times)
    # byp stays low, as in lock. With the bypass closed the offset gate's MOS
    # capacitor follows the ring's kickback within some 50 ns, and that drift
    # buries the kicks.
    return preamble(BENCH_CELLS) + vco_bench(vdd, band, vctrl) + f"""
{kicks}
.ic {ring_kick(vdd, "xvco")}
.option method=trap
.save {" ".join(nodes)}
.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {name}.txt {" ".join(nodes)}
.endc
.end
"""


def kick_run(folder, vdd, band, vctrl, period):
    """The kick runs of KICK_RUNS at once: for each, the rising crossings of the kicked stage
    and the kick times by kind; the ring's mean frequency and one clean cycle of every ring
    node from the first."""
    def run(name, kinds):
        _, seconds = simulate(folder, f"noise_{name}", kick_deck(vdd, band, vctrl, period, name, kinds))
        return seconds

    seconds = together(*(lambda name=name, kinds=kinds: run(name, kinds) for name, kinds in KICK_RUNS.items()))
    return read_kicks(folder, period, sum(seconds))


def read_kicks(folder, period, seconds):
    runs = []
    for name, kinds in KICK_RUNS.items():
        times = kick_times(period, kinds)
        try:
            table = read_table(Path(folder) / f"{name}.txt")
            difference = table[f"v(xvco.{KICKED})"] - table["v(xvco.on1)"]
            rising = crossings(table["time"], difference, 0.0, "rise", hysteresis=0.05)
        except (WaveError, KeyError) as error:
            raise BenchError(f"kick run {name}: {error}") from None
        if rising.size < KICKS * KICK_PERIODS:
            raise BenchError(f"kick run {name}: only {rising.size} cycles, the ring did not run")
        runs.append({"name": name, "table": table, "rising": rising, "times": {kind: start + KICK_RISE for kind, start in times.items()}})

    first = runs[0]
    table, rising = first["table"], first["rising"]
    settled = rising[rising >= SETTLE]
    f0 = (settled.size - 1) / float(settled[-1] - settled[0])

    # one clean cycle just before the first kick
    before = rising[rising < min(kicks[0] for kicks in first["times"].values()) - KICK_RISE - 1e-12]
    if before.size < 2:
        raise BenchError("kick run: no whole cycle before the first kick")
    begin, end = before[-2], before[-1]
    inside = (table["time"] >= begin) & (table["time"] <= end)
    phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    samples = begin + phases * (end - begin)
    levels = {node: np.interp(samples, table["time"], table[f"v(xvco.{node})"]) for node in RING_NODES + TAIL_NODES}
    kicked = table[f"v(xvco.{KICKED})"][inside]
    tail_mean = float(np.mean([np.mean(table[f"v(xvco.{node})"][inside]) for node in TAIL_NODES]))
    return {
        "runs": [{"rising": run["rising"], "times": run["times"]} for run in runs], "charge": KICK_CHARGE,
        "bias_phases": phases, "bias_levels": levels, "swing": float(kicked.max() - kicked.min()),
        "tail_mean": tail_mean, "f0": f0, "cpu_s": seconds,
    }


def read_spectrum(path):
    """Frequency and one-sided density (squared) from wrdata of a noise spectrum; negative or nan fails."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 2:
        raise BenchError(f"{path}: expected two columns of a noise spectrum")
    freqs, density = rows[:, 0], rows[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BenchError(f"{path}: a noise density is negative or not a number")
    return freqs, density ** 2


def check_totals(path):
    """Fails on a negative or nan noise total of any device part (the kit has given negative thermal noise)."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    totals = re.findall(r"(?m)^\s*onoise_total\S*\s*=\s*(\S+)", text)
    if not totals:
        raise BenchError(f"{path}: no noise totals")
    for value in totals:
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{path}: noise total {value!r} is not a number") from None
        if not number >= 0:
            raise BenchError(f"{path}: a noise total is negative or not a number")


def noise_command(output, source, name, plot, device=None):
    """.noise from NOISE_HZ, spectrum to name.txt and every part's total to name_totals.txt.

    Plot is the spectra plot's number: each .noise run adds two plots, the
    spectra and then the totals. A device's own contribution, when named by
    its noise vector, goes to name_device.txt. Decks that use it pin the sparse
    solver, because KLU breaks .noise.
    """
    own = f"wrdata {name}_device.txt {device}\n" if device else ""
    return f"""noise v({output}) {source} dec {NOISE_DECADE} {NOISE_HZ[0]:g} {NOISE_HZ[1]:g} 1
setplot noise{plot}
wrdata {name}.txt onoise_spectrum
{own}setplot noise{plot + 1}
print all > {name}_totals.txt
"""


def read_noise(folder, name):
    check_totals(Path(folder) / f"{name}_totals.txt")
    return read_spectrum(Path(folder) / f"{name}.txt")


def node_noise(folder, vdd, band, vctrl, kick, f0):
    """Short-circuit current noise into the kicked node, and its capacitance, at each bias point of the cycle.

    Every ring output and tail node is held at its level from the kick run, so
    each device's noise current ends in exactly one held node. The tail device
    and the bias reach the ring through the tail current and are counted there.
    """
    holds = [(f"vhold_{node.replace('.', '_')}", f"xvco.{node}") for node in RING_NODES + TAIL_NODES]
    pair, model = pair_device(os.environ["SIGNOFF_NETLIST"])
    pair_vector = f"onoise_n.xvco.{KICKED_STAGE}.{pair}.n{model}"
    lines = []
    for name, node in holds:
        level = kick["bias_levels"][node[5:]][0]
        lines.append(f"{name} {node} 0 dc {level:.6f}" + (" ac 1" if node == f"xvco.{KICKED}" else ""))
    source = holds[0][0]
    control = ["set wr_singlescale"]
    for point in range(BIAS_POINTS):
        for name, node in holds:
            control.append(f"alter {name} dc = {kick['bias_levels'][node[5:]][point]:.6f}")
        control.append("op")
        control.append(noise_command("sense", source, f"node_noise_{point}", 2 * point + 1, pair_vector))
        control.append(f"ac lin 1 {f0:.6e} {f0:.6e}")
        control.append(f"let capacitance = abs(imag(i({source}))) / (2 * pi * {f0:.6e})")
        control.append(f"echo node_cap_{point} = $&capacitance")
    deck = preamble(BENCH_CELLS) + vco_bench(vdd, band, vctrl) + "\n".join(lines) + f"""
hsense sense 0 {source} 1
.option sparse
.control
{chr(10).join(control)}
.endc
.end
"""
    log, seconds = simulate(folder, "noise_nodes", deck)
    spectra, pairs, capacitance = [], [], []
    for point in range(BIAS_POINTS):
        freqs, density = read_noise(folder, f"node_noise_{point}")
        spectra.append(density)
        pair_freqs, pair_density = read_spectrum(Path(folder) / f"node_noise_{point}_device.txt")
        if pair_freqs.size != freqs.size or np.any(pair_density > density * (1 + 1e-6)):
            raise BenchError(f"node noise: the pair's part at bias point {point} does not fit inside the node's noise")
        pairs.append(pair_density)
        match = re.search(rf"(?m)^node_cap_{point} = (\S+)", log)
        if not match:
            raise BenchError(f"node noise: no capacitance at bias point {point}")
        capacitance.append(float(match[1]))
    return {"freqs": freqs, "spectra": np.array(spectra), "pair": np.array(pairs), "capacitance": np.array(capacitance), "cpu_s": seconds}


def kit_cells_in(block):
    """Kit cells that a block of the cells' netlist instantiates."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{block}\b(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"the cells' netlist has no {block} subcircuit")
    return sorted(set(re.findall(r"(?im)\s(sg13g2_\w+)\s*$", body[1])))


def pair_device(netlist):
    """Name and model of the ring stage's pair device whose drain is the kicked port."""
    for words in stage_devices(netlist):
        if words[1].lower() == KICKED_PORT and words[3].lower() == "tail":
            return words[0].lower(), words[5].lower()
    raise BenchError(f"{netlist}: the ringstage has no device from {KICKED_PORT} to tail")


def stage_devices(netlist):
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+ringstage\b(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{netlist}: no ringstage subcircuit")
    return [line.split() for line in body[1].splitlines() if len(line.split()) > 5 and line.split()[0].lower().startswith("x")]


def tail_device(netlist):
    """Model and sizes of the ring stage's tail device, the one whose gate is itail."""
    for words in stage_devices(netlist):
        if words[2].lower() == "itail":
            return " ".join(words[5:])
    raise BenchError(f"{netlist}: the ringstage has no device with its gate on itail")


def tail_noise(folder, vdd, vctrl, tail_level):
    """Noise of the three ring tails' summed current from bias and v2i, and its slope with vctrl.

    Three copies of the ring's tail device, drains held at the mean tail level of
    the running ring, stand in for the stages, so the v2i sees its real load.
    """
    device = tail_device(os.environ["SIGNOFF_NETLIST"])
    copies = "\n".join(f"xtail{k} tails itail 0 0 {device}" for k in range(3))
    deck = preamble(["sg13g2_tielo"]) + f"""
vdd vdd 0 {vdd:g}
vset vctrl 0 dc {vctrl:.5f}
xtie_low low vdd 0 sg13g2_tielo
xbias vdd 0 low ipump iota iofs bias
xload_pump ipump 0 sink
xload_ota iota 0 sink
xwire_iofs iofs 0 cparasitic c=10f
xv2i vdd 0 vctrl iofs low itail v2i
xwire_itail itail 0 cparasitic c=10f
{copies}
vhold tails 0 dc {tail_level:.5f} ac 1
hsense sense 0 vhold 1
.subckt sink in vss
xm1 in in vss vss sg13_lv_nmos w=2u l=0.5u
.ends sink
.option sparse
.control
set wr_singlescale
op
let tail_current = -i(vhold)
echo tail_current = $&tail_current
{noise_command("sense", "vhold", "tail_noise", 1)}
noise v(sense) vhold dec 10 {BREAKDOWN_HZ[0]:g} {BREAKDOWN_HZ[1]:g} 1
setplot noise4
print all > tail_breakdown.txt
dc vset {vctrl - TAIL_STEP_V:.5f} {vctrl + TAIL_STEP_V:.5f} {TAIL_STEP_V:.5f}
let slope = (i(vhold)[0] - i(vhold)[2]) / {2 * TAIL_STEP_V:.5f}
echo tail_slope = $&slope
.endc
.end
"""
    log, seconds = simulate(folder, "noise_tail", deck)
    freqs, density = read_noise(folder, "tail_noise")
    figures = {}
    for name in ("tail_current", "tail_slope"):
        match = re.search(rf"(?m)^{name} = (\S+)", log)
        if not match:
            raise BenchError(f"tail noise: {name} not printed")
        figures[name] = float(match[1])
    if figures["tail_current"] <= 0 or figures["tail_slope"] <= 0:
        raise BenchError(f"tail noise: tail current {figures['tail_current']:.3g} A, slope {figures['tail_slope']:.3g} A/V")
    return {"freqs": freqs, "density": density, "current": figures["tail_current"], "slope": figures["tail_slope"],
            "devices": device_shares(Path(folder) / "tail_breakdown.txt"), "cpu_s": seconds}


NOISE_PARTS = "flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|body|end|thermal|1overf"


def device_shares(path):
    """Each device's share of the output noise power, from ngspice's integrated totals of its noise sources.

    The parts of a device add in power. The unsuffixed line that ngspice prints
    for each device is not its total and is left out.
    """
    check_totals(path)
    power = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(rf"\s*onoise_total_(?:n\.)?(\S+?)_({NOISE_PARTS})\s*=\s*(\S+)", line)
        if match:
            device = match[1].rsplit(".", 1)[0]
            power[device] = power.get(device, 0.0) + float(match[3]) ** 2
    total = sum(power.values())
    if not power or not total > 0:
        raise BenchError(f"{path}: no device noise totals")
    return {name: value / total for name, value in sorted(power.items(), key=lambda item: -item[1])}


def pump_noise(folder, vdd, icp_code, vctrl):
    """Output current noise of the pump with both sources on into vctrl, and of the filter's R and C1 into vctrl."""
    bits = {f"icp{k}": "high" if icp_code >> k & 1 else "low" for k in range(4)}
    deck = preamble(["sg13g2_tiehi", "sg13g2_tielo"] + kit_cells_in("chargepump")) + f"""
vdd vdd 0 {vdd:g}
xtie_high high vdd 0 sg13g2_tiehi
xtie_low low vdd 0 sg13g2_tielo
xbias vdd 0 low ipump iota iofs bias
xwire_ipump ipump 0 cparasitic c=5f
xwire_iota iota 0 cparasitic c=5f
xsink_ofs iofs 0 sink
xpump vdd 0 high low high low pumpout {bits['icp0']} {bits['icp1']} {bits['icp2']} {bits['icp3']} low low low ipump iota chargepump
vpump pumpout 0 dc {vctrl:.5f} ac 1
hpump pumpsense 0 vpump 1
xfilter filterout vc1 0 loopfilter
vfilter filterout 0 dc {vctrl:.5f} ac 1
hfilter filtersense 0 vfilter 1
.subckt sink in vss
xm1 in in vss vss sg13_lv_nmos w=2u l=0.5u
.ends sink
.option sparse
.control
set wr_singlescale
op
let pump_current = i(vpump)
echo pump_current = $&pump_current
{noise_command("pumpsense", "vpump", "pump_noise", 1)}
{noise_command("filtersense", "vfilter", "filter_noise", 3)}
.endc
.end
"""
    log, seconds = simulate(folder, "noise_pump", deck)
    freqs, pump = read_noise(folder, "pump_noise")
    _, filter_density = read_noise(folder, "filter_noise")
    match = re.search(r"(?m)^pump_current = (\S+)", log)
    if not match:
        raise BenchError("pump noise: the net output current was not printed")
    return {"freqs": freqs, "pump": pump, "filter": filter_density, "net_current": float(match[1]), "cpu_s": seconds}


def noise_budget(folder, vdd, params, band, icp_code, ratio, vctrl):
    """Rms jitter (ps) in lock by source and in all, and the CPU seconds of the noise runs.

    Writes folder/phase_noise.txt (closed-loop phase noise by source) and
    folder/noise_budget.txt (the sensitivities and densities behind it).
    """
    folder = Path(folder)
    target = ratio * noise.REFERENCE_HZ

    # ring period, kicks and node noise
    period, period_cpu = ring_period(folder, vdd, band, vctrl)
    noise.check_frequency(1 / period, target, band, vctrl)
    kick = kick_run(folder, vdd, band, vctrl, period)
    noise.check_frequency(kick["f0"], target, band, vctrl)
    nodes = node_noise(folder, vdd, band, vctrl, kick, kick["f0"])

    # tail, pump and filter
    tail = tail_noise(folder, vdd, vctrl, kick["tail_mean"])
    pump = pump_noise(folder, vdd, icp_code, vctrl)
    cpu = period_cpu + kick["cpu_s"] + nodes["cpu_s"] + tail["cpu_s"] + pump["cpu_s"]

    budget, summary, (plot, spectra) = noise.noise_budget(params, band, icp_code, ratio, vctrl, kick, nodes, tail, pump)
    noise.write_phase_noise(folder / "phase_noise.txt", plot, spectra,
                            f"band {band}, pump code {icp_code}, N = {ratio}, vctrl {vctrl:.3f} V, vdd {vdd:g} V")
    noise.write_budget(folder / "noise_budget.txt", summary | {"cpu_s": cpu})
    return budget, cpu


def main():
    parser = argparse.ArgumentParser(description="Noise runs at the corner that signoff or the environment names, then the budget")
    parser.add_argument("params", help="model parameter file from benches/fit.py")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--icp", type=int, required=True)
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--vctrl", type=float, required=True)
    arguments = parser.parse_args()
    folder, vdd = environment()
    try:
        budget, seconds = noise_budget(folder, vdd, noise.read_params(arguments.params), arguments.band, arguments.icp,
                                       arguments.ratio, arguments.vctrl)
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None
    for name, value in budget.items():
        print(f"{name} = {value:.4g}")
    print(f"noise_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"noise runs failed: {error}", file=sys.stderr)
        sys.exit(1)
