"""Block simulations at one corner that set the parameters of the real-number model."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ngspice import BenchError, preamble, ring_kick, simulate, together  # noqa: E402
from measure.waves import WaveError, crossings  # noqa: E402

BANDS = 16
CODES = 16
LEVELS_MV = (350, 475, 600, 725, 850)
REFERENCE_HZ = 50e6
HOLD_V = 0.60
BYPASS_CYCLES = 64
STEP = 20e-12
# Z departs from the lumped filter above this. At ss, 1.14 V, -40 C the pump's output holds
# about 0.28 pF behind 48 kohm, 6 % at 10 MHz, and the rppd's spread capacitance and the
# extracted couplings of vctrl add 1.8 % at 10 MHz at slow. 5 MHz is 2.5 times the crossover.
FILTER_FIT_HZ = 5e6

# Band set at tt. The probe run scales it to the corner at bands 0 and 15, and the
# sweep's segments are sized from the scaled guess.
GUESS_FASTEST_HZ = 1.6e9
GUESS_BAND_SPAN = 1.66
GUESS_TUNING = 0.16
PROBE_POINTS = ((0, 600), (15, 600))
# The probe still holds five rising edges at a third of the tt guess, and the sweep at
# 1/1.15 of the scaled one, which came within 3 % of every point at tt and slow.
PROBE_MARGIN = 3.0
GUESS_MARGIN = 1.15
SETTLE_PERIODS = 1
COUNTED_EDGES = 5
# the sweep's bands run as four transients at once, four bands each
SWEEP_PARTS = 4


def param_names():
    names = ["vdd", "bias_start_s", "pfd_reset_s", "pfd_delay_s"]
    names += [f"icp_{side}_{code}" for side in ("up", "dn") for code in range(CODES)]
    names += ["filter_r", "filter_c1", "filter_c2", "preset_v0", "preset_v1", "preset_v2", "preset_tau_s"]
    names += [f"f_{band}_{mv}" for band in range(BANDS) for mv in LEVELS_MV]
    names += ["v2i_pole_hz", "div_delay_s", "cal_delay_s"]
    return names


# parameter file

def write_params(path, params, corner):
    names = param_names()
    if missing := [name for name in names if name not in params]:
        raise BenchError(f"no value for {', '.join(missing[:4])}")
    if extra := [name for name in params if name not in names]:
        raise BenchError(f"unknown parameter {extra[0]}")
    lines = [f"# model parameters at corner {corner}, written by benches/fit.py"]
    for name in names:
        value = float(params[name])
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        lines.append(f"{name} = {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path}:{number}: not a 'name = value' line")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} is not finite")
        if name in params:
            raise BenchError(f"{path}:{number}: {name} given twice")
        params[name] = value
    names = param_names()
    if unknown := [name for name in params if name not in names]:
        raise BenchError(f"{path}: unknown parameter {unknown[0]}")
    if missing := [name for name in names if name not in params]:
        raise BenchError(f"{path}: no value for {', '.join(missing[:4])}")
    return params


# measurements

def read_wave(path):
    """Columns of a wrdata table, like measure.waves.read_table, with repeated time points dropped.

    ngspice writes a time point more than once when it cuts the step to almost nothing
    at a source's breakpoint, so only a time that goes backwards fails here.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if len(lines) < 3 or not names:
        raise BenchError(f"{path}: no header or fewer than two rows")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a row is short or a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: rows do not match the {len(names)} names, or a value is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise BenchError(f"{path}: the time scale goes backwards")
    data = data[np.concatenate(([True], steps > 0))]
    return {name: data[:, k] for k, name in enumerate(names)}


def echoed(text, name):
    """The value that a deck printed as 'name = value'; a missing or garbled line fails."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the log has {len(found)} lines for {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def guess_hz(band, millivolts):
    """A rough frequency of the band set at tt, used only to size the sweep's segments."""
    tuning = 1 - GUESS_TUNING * (LEVELS_MV[-1] - millivolts) / (LEVELS_MV[-1] - LEVELS_MV[0])
    return GUESS_FASTEST_HZ / (1 + GUESS_BAND_SPAN * band / (BANDS - 1)) * tuning


def scaled_guess(measured):
    """The tt guess scaled by the measured share at bands 0 and 15, linearly in the band code between them."""
    (low_band, low_mv), (high_band, high_mv) = PROBE_POINTS
    low = measured[0] / guess_hz(low_band, low_mv)
    high = measured[1] / guess_hz(high_band, high_mv)
    if not (math.isfinite(low) and math.isfinite(high) and low > 0 and high > 0):
        raise BenchError("the probe run gave no frequency to scale the guess by")

    def guess(band, millivolts):
        share = (band - low_band) / (high_band - low_band)
        return guess_hz(band, millivolts) * (low + (high - low) * share)
    return guess


def segments(points, guess=guess_hz, margin=GUESS_MARGIN, first_extra=10e-9):
    """Start and settle time of each (band, mV) point's segment, and the stop time."""
    starts, settled, time = [], [], 0.0
    for index, (band, millivolts) in enumerate(points):
        period = 1 / guess(band, millivolts)
        starts.append(time)
        settle = 1e-9 + SETTLE_PERIODS * period + (first_extra if index == 0 else 0.0)
        settled.append(time + settle)
        time += settle + COUNTED_EDGES * margin * period
    return np.array(starts), np.array(settled), time


def pwl(times, levels, edge=100e-12):
    """A PWL source that steps to levels[k] at times[k]."""
    points = [(0.0, levels[0])]
    for time, previous, level in zip(times[1:], levels[:-1], levels[1:]):
        points += [(time - edge, previous), (time, level)]
    return "pwl(" + " ".join(f"{time:.5e} {level:g}" for time, level in points) + ")"


def segment_frequencies(edges, settled, ends, least=COUNTED_EDGES):
    """Frequency from the rising edges inside each segment after it has settled."""
    edges = np.asarray(edges, float)
    found = []
    for index, (start, end) in enumerate(zip(settled, ends)):
        inside = edges[(edges > start) & (edges < end)]
        if inside.size < least:
            raise BenchError(f"segment {index} has {inside.size} rising edges after settling, fewer than {least}")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(found)


def band_table(frequencies, bands=BANDS, levels=LEVELS_MV):
    """{(band, mV): Hz} from the sweep's order, checked to rise with vctrl and fall with the band code."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.shape != (bands * len(levels),) or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise BenchError(f"a band table needs {bands * len(levels)} positive frequencies")
    grid = frequencies.reshape(bands, len(levels))
    if np.any(np.diff(grid, axis=1) <= 0):
        band = int(np.nonzero(np.any(np.diff(grid, axis=1) <= 0, axis=1))[0][0])
        raise BenchError(f"band {band}: frequency does not rise with vctrl")
    if np.any(np.diff(grid, axis=0) >= 0):
        band = int(np.nonzero(np.any(np.diff(grid, axis=0) >= 0, axis=1))[0][0])
        raise BenchError(f"band {band + 1} is not slower than band {band}")
    return {(band, mv): float(grid[band, k]) for band in range(bands) for k, mv in enumerate(levels)}


# oscillator

def sweep_points():
    return [(band, mv) for band in range(BANDS) for mv in LEVELS_MV]


def oscillator_deck(vdd, points, starts, stop, name="oscillator"):
    bands = [band for band, _ in points]
    body = preamble(["sg13g2_buf_1", "sg13g2_tielo"])
    body += f"""
vdd vdd 0 {vdd:g}
vset vset 0 {pwl(starts, [mv / 1000 for _, mv in points])}
xsource vset vctrl 0 rppd w=2u l=10u
xwire_vctrl vctrl 0 cparasitic c=15f
xtie_low low vdd 0 sg13g2_tielo
xbias vdd 0 low ipump iota iofs bias
xload_pump ipump 0 sink
xload_ota iota 0 sink
xwire_iofs iofs 0 cparasitic c=10f
"""
    for bit in range(4):
        body += f"vb{bit} b{bit}s 0 {pwl(starts, [vdd * (band >> bit & 1) for band in bands])}\n"
        body += f"xbuf{bit} b{bit} b{bit}s vdd 0 sg13g2_buf_1\n"
    body += f"""xvco vdd 0 vctrl iofs low b0 b1 b2 b3 clk vco
xwire_clk clk 0 cparasitic c=8f
* The divider's first 2/3 cell is the whole load on clk. The full divider gave the
* same frequencies to 1e-5 at tt for twice the CPU, so only this cell is placed.
xcell0 vdd 0 clk low low mod0 out0 div23
xwire_out0 out0 0 cparasitic c=3f
xwire_mod0 mod0 0 cparasitic c=1f
.subckt sink in vss
xm1 in in vss vss sg13_lv_nmos w=2u l=0.5u
.ends sink
.ic {ring_kick(vdd, "xvco")}
.option method=trap rshunt=1e12
.save v(clk)
.control
set wr_singlescale
set wr_vecnames
tran {STEP:.3g} {stop:.5e} 0 {STEP:.3g}
wrdata {name}.txt v(clk)
.endc
"""
    return body


def v2i_deck(vdd):
    """The vco with its bias at its balanced operating point, vctrl at HOLD_V with an ac drive."""
    return preamble(["sg13g2_tielo"]) + f"""
vdd vdd 0 {vdd:g}
vset vset 0 dc {HOLD_V:g} ac 1
xsource vset vctrl 0 rppd w=2u l=10u
xwire_vctrl vctrl 0 cparasitic c=15f
xtie_low low vdd 0 sg13g2_tielo
xbias vdd 0 low ipump iota iofs bias
xload_pump ipump 0 sink
xload_ota iota 0 sink
xwire_iofs iofs 0 cparasitic c=10f
xvco vdd 0 vctrl iofs low low low low low clk vco
xwire_clk clk 0 cparasitic c=8f
.subckt sink in vss
xm1 in in vss vss sg13_lv_nmos w=2u l=0.5u
.ends sink
.control
ac dec 40 1meg 20g
let response = db(v(xvco.itail) / v(vctrl))
let corner = response[0] - 3
let pole = -1
meas ac pole when response=$&corner fall=1
echo v2i_pole_hz = $&pole
.endc
"""


def sweep(folder, vdd, points, guess, margin, name):
    starts, settled, stop = segments(points, guess, margin)
    _, seconds = simulate(folder, name, oscillator_deck(vdd, points, starts, stop, name))
    table = read_wave(Path(folder) / f"{name}.txt")
    rising = crossings(table["time"], table["v(clk)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    return segment_frequencies(rising, settled, np.append(starts[1:], stop)), seconds


def oscillator(folder, vdd):
    probe, cpu = sweep(folder, vdd, PROBE_POINTS, guess_hz, PROBE_MARGIN, "oscillator_probe")
    guess = scaled_guess(probe)
    points = sweep_points()
    share = len(points) // SWEEP_PARTS

    def part(index):
        return lambda: sweep(folder, vdd, points[index * share:(index + 1) * share], guess, GUESS_MARGIN, f"oscillator_{index}")

    parts = together(*(part(index) for index in range(SWEEP_PARTS)), lambda: simulate(folder, "v2i", v2i_deck(vdd)))
    frequencies = np.concatenate([found for found, _ in parts[:-1]])
    cpu += sum(seconds for _, seconds in parts)
    params = {f"f_{band}_{mv}": hz for (band, mv), hz in band_table(frequencies).items()}

    text = parts[-1][0]
    pole = echoed(text, "v2i_pole_hz")
    if pole <= 0:
        raise BenchError("the v2i response does not fall by 3 dB below 20 GHz")
    params["v2i_pole_hz"] = pole
    return params, cpu


# pump currents and filter impedance

def bits(prefix, code, vdd):
    return {f"{prefix}{bit}": vdd * (code >> bit & 1) for bit in range(4)}


def pump_bench(vdd, code):
    """Bias, pump with its steering and trim from kit cells, filter and v2i on vctrl; sources named v<input>s."""
    lines = [f"vdd vdd 0 {vdd:g}", "xtie_low low vdd 0 sg13g2_tielo", "xtie_high high vdd 0 sg13g2_tiehi",
             "xbias vdd 0 low ipump iota iofs bias",
             "xwire_ipump ipump 0 cparasitic c=5f", "xwire_iota iota 0 cparasitic c=5f", "xwire_iofs iofs 0 cparasitic c=10f"]
    for name, level in bits("icp", code, vdd).items():
        lines += [f"v{name}s {name}s 0 dc {level:g}", f"x{name}buf {name} {name}s vdd 0 sg13g2_buf_1"]
    lines += ["xfilter vctrl vc1 0 loopfilter", "xwire_vctrl vctrl 0 cparasitic c=15f",
              "xv2i vdd 0 vctrl iofs low itail v2i", "xwire_itail itail 0 cparasitic c=10f"]
    return lines


STEERING_WIRES = ["xwire_up up 0 cparasitic c=3f", "xwire_upb upb 0 cparasitic c=3f",
                  "xwire_dn dn 0 cparasitic c=3f", "xwire_dnb dnb 0 cparasitic c=3f"]

# The pump, detector and divider decks skip gmin stepping and find their operating point by
# source stepping, with the transient op behind it. In the detector and divider decks gmin
# stepping failed at every corner, and at each pump code it took twice the iterations of
# source stepping for the same currents to six digits.
NO_GMIN_STEPPING = ".option gminsteps=0"
# Leakage alone holds the kit cells' stack nodes and the off trim sources, too little at ss,
# 1.14 V, -40 C, where the op failed or left the pump's cascode bias without current.
LEAKAGE_SHUNT = ".option rshunt=1e12"


def pump_deck(vdd, codes=(), impedance=False):
    """Pump currents into and out of vctrl at the codes given, or the vctrl impedance with
    both switches off at the highest code."""
    lines = pump_bench(vdd, CODES - 1 if impedance else 0) + STEERING_WIRES + [NO_GMIN_STEPPING, LEAKAGE_SHUNT]
    lines += ["vups ups 0 dc 0", "xupbuf up ups vdd 0 sg13g2_buf_1", "xupinv upb ups vdd 0 sg13g2_inv_1",
              "vdns dns 0 dc 0", "xdnbuf dn dns vdd 0 sg13g2_buf_1", "xdninv dnb dns vdd 0 sg13g2_inv_1",
              "xcp vdd 0 up upb dn dnb pumpout icp0 icp1 icp2 icp3 low low low ipump iota chargepump",
              "* current into vctrl",
              "vprobe pumpout vctrl 0",
              f"vhold hold 0 dc {HOLD_V:g}", "rhold hold vctrl 1",
              "iac 0 vctrl dc 0 ac 1"]
    control = []
    for code in codes:
        control += [f"alter v{name}s dc = {level:g}" for name, level in bits("icp", code, vdd).items()]
        control += [f"alter vups dc = {vdd:g}", "alter vdns dc = 0", "op", "let current = i(vprobe)", f"echo icp_up_{code} = $&current"]
        control += ["alter vups dc = 0", f"alter vdns dc = {vdd:g}", "op", "let current = -i(vprobe)", f"echo icp_dn_{code} = $&current"]
    # the hold is loosened for the impedance run, and its conductance is fitted out
    if impedance:
        control += ["alter rhold resistance = 1e6", f"ac dec 20 10k {FILTER_FIT_HZ:.4g}",
                    "let zreal = real(v(vctrl))", "let zimag = imag(v(vctrl))", "wrdata filter.txt zreal zimag"]
    return (preamble(["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_tielo", "sg13g2_tiehi"]) + "\n".join(lines)
            + "\n.control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(control) + "\n.endc\n")


def fit_filter(freqs, impedance, iterations=8):
    """R, C1, C2 and a shunt conductance G from Z(f) of G, C2 and series R, C1 in parallel.

    Y (1 + s a) = G (1 + s a) + s b - w^2 c with a = R C1, b = C1 + C2, c = R C1 C2 is
    linear in G, G a + b, c and a. Each solve is weighted by 1 / |Y (1 + s a)| from the
    one before, so the error is taken relative to Y once it converges.
    """
    freqs, impedance = np.asarray(freqs, float), np.asarray(impedance, complex)
    if freqs.shape != impedance.shape or freqs.size < 8 or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise BenchError("the filter's impedance needs at least 8 finite points")
    w = 2 * np.pi * freqs
    y = 1 / impedance
    columns = np.stack([np.ones_like(y), 1j * w, -(w**2) + 0j, -1j * w * y], axis=1)
    a = 0.0
    for _ in range(iterations):
        weight = 1 / np.abs(y * (1 + 1j * w * a))
        matrix = np.concatenate([(columns * weight[:, None]).real, (columns * weight[:, None]).imag])
        target = np.concatenate([(y * weight).real, (y * weight).imag])
        (g, d, c, a), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    b = d - g * a
    c2 = c / a if a > 0 else -1.0
    c1 = b - c2
    if min(a, c2, c1) <= 0:
        raise BenchError("the filter's impedance does not fit series R and C1 with C2 across")
    fitted = 1 / (g + 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * a))
    if np.max(np.abs(fitted / impedance - 1)) > 0.05:
        raise BenchError("the filter's impedance departs from the fit by more than 5 %")
    return {"filter_r": a / c1, "filter_c1": c1, "filter_c2": c2}


def pump_currents(folder, vdd, codes, name):
    text, seconds = simulate(folder, name, pump_deck(vdd, codes=codes))
    return {f"icp_{side}_{code}": echoed(text, f"icp_{side}_{code}") for side in ("up", "dn") for code in codes}, seconds


def pump_impedance(folder, vdd):
    _, seconds = simulate(folder, "filter", pump_deck(vdd, impedance=True))
    table = read_wave(Path(folder) / "filter.txt")
    inside = table["frequency"] <= FILTER_FIT_HZ
    return fit_filter(table["frequency"][inside], (table["zreal"] + 1j * table["zimag"])[inside]), seconds


def check_pump(params):
    for side in ("up", "dn"):
        currents = np.array([params[f"icp_{side}_{code}"] for code in range(CODES)])
        if np.any(currents <= 0) or np.any(np.diff(currents) <= 0):
            raise BenchError(f"the pump's {side} current does not rise with the trim code")


# detector

DETECTOR_CODE = 6
DETECTOR_PERIOD = 10e-9
DETECTOR_LEAD = 2e-9


def detector_deck(vdd):
    """Two cycles with ref and fdiv together, then two with ref ahead by DETECTOR_LEAD."""
    # The cycles with both edges together run at half the period. The leading pair keeps the
    # whole period because the first pulse's charge on C2 is still relaxing into C1 (R C2 near
    # 14 ns) at the second, and vctrl moves the pump's delay.
    first = 3e-9
    ref_edges = [first, first + DETECTOR_PERIOD / 2, first + DETECTOR_PERIOD, first + 2 * DETECTOR_PERIOD]
    div_edges = ref_edges[:2] + [edge + DETECTOR_LEAD for edge in ref_edges[2:]]
    stop = ref_edges[-1] + DETECTOR_PERIOD / 2
    high = DETECTOR_PERIOD / 4

    def clock(edges):
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge, 0.0), (edge + 100e-12, vdd), (edge + high, vdd), (edge + high + 100e-12, 0.0)]
        return "pwl(" + " ".join(f"{time:.5e} {level:g}" for time, level in points) + ")"

    lines = pump_bench(vdd, DETECTOR_CODE) + STEERING_WIRES
    lines += [f"vrefs refs 0 {clock(ref_edges)}", "rref refs refin 50", "xrefbuf ref refin vdd 0 sg13g2_buf_1",
              f"vdivs divs 0 {clock(div_edges)}", "rdiv divs divin 50", "xdivbuf fdiv divin vdd 0 sg13g2_buf_1",
              f"vens ens 0 pwl(0 0 1n 0 1.1n {vdd:g})", "xenbuf en ens vdd 0 sg13g2_buf_1",
              "xpfd vdd 0 ref fdiv en up upb dn dnb pfd",
              "xcp vdd 0 up upb dn dnb pumpout icp0 icp1 icp2 icp3 low low low ipump iota chargepump",
              "* current into vctrl",
              "vprobe pumpout vctrl 0",
              f".ic v(vctrl)={HOLD_V:g} v(vc1)={HOLD_V:g}",
              ".option method=trap", NO_GMIN_STEPPING, LEAKAGE_SHUNT,
              ".save v(ref) v(fdiv) v(up) v(dn) i(vprobe)"]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran 10p {stop:.5e} 0 10p",
               "wrdata detector.txt v(ref) v(up) v(dn) i(vprobe)"]
    deck = (preamble(["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_tielo", "sg13g2_tiehi"]) + "\n".join(lines)
            + "\n.control\n" + "\n".join(control) + "\n.endc\n")
    return deck, ref_edges


def both_high(up_rises, up_falls, down_rises, down_falls, near):
    """Time that up and dn are both high in the pulses that start nearest each time in near."""
    widths = []
    for time in near:
        up_rise = up_rises[np.argmin(np.abs(up_rises - time))]
        down_rise = down_rises[np.argmin(np.abs(down_rises - time))]
        start = max(up_rise, down_rise)
        up_fall = up_falls[up_falls > up_rise]
        down_fall = down_falls[down_falls > down_rise]
        if up_fall.size == 0 or down_fall.size == 0:
            raise BenchError(f"a detector pulse near {time:g} s does not end")
        width = min(up_fall[0], down_fall[0]) - start
        if not 0 < width < DETECTOR_PERIOD / 4:
            raise BenchError(f"up and dn are not high together near {time:g} s")
        widths.append(width)
    return float(np.mean(widths))


def switching_delay(time, current, reference_edges, level):
    """Time from each reference edge to the pump current's first rise through level, averaged."""
    delays = []
    for edge in reference_edges:
        after = time >= edge
        rising = crossings(time[after], current[after], level, "rise")
        if rising.size == 0:
            raise BenchError(f"the pump current does not reach {level:g} A after the edge at {edge:g} s")
        delays.append(rising[0] - edge)
    return float(np.mean(delays))


def detector(folder, vdd, icp_up):
    deck, _ = detector_deck(vdd)
    _, seconds = simulate(folder, "detector", deck)
    table = read_wave(Path(folder) / "detector.txt")
    time = table["time"]

    def edges(name, edge):
        return crossings(time, table[name], vdd / 2, edge, hysteresis=0.1 * vdd)

    references = edges("v(ref)", "rise")
    if references.size != 4:
        raise BenchError(f"the detector run has {references.size} reference edges, not 4")
    reset = both_high(edges("v(up)", "rise"), edges("v(up)", "fall"), edges("v(dn)", "rise"), edges("v(dn)", "fall"), references[:2])
    delay = switching_delay(time, table["i(vprobe)"], references[2:], icp_up / 2)
    return {"pfd_reset_s": reset, "pfd_delay_s": delay}, seconds


# preset

# The operating point already holds the middle tap, so the first step follows a short lead.
# Each tap is held 2 us because R C1 of the filter (near 0.5 us) leaves a tail of about 3 %
# of the step, which weighs heavily in the time constant. The fast part decays in about 5 ns,
# and a 2 ns step moved each step's time constant by at most 0.3 % from a 1 ns step.
PRESET_LEAD = 100e-9
PRESET_HOLD = 2e-6
PRESET_STEP = 2e-9
PRESET_ORDER = (0, 2, 1)


def preset_deck(vdd):
    """Preset high from the start at the middle tap, then each tap in PRESET_ORDER for PRESET_HOLD."""
    starts = [0.0] + [PRESET_LEAD + k * PRESET_HOLD for k in range(len(PRESET_ORDER))]
    selects = [1] + list(PRESET_ORDER)
    stop = starts[-1] + PRESET_HOLD
    lines = pump_bench(vdd, DETECTOR_CODE)
    lines += ["xcp vdd 0 low high low high vctrl icp0 icp1 icp2 icp3 preset psel0 psel1 ipump iota chargepump",
              f"vpresets presets 0 dc {vdd:g}", "xpresetbuf preset presets vdd 0 sg13g2_buf_1"]
    for bit in range(2):
        lines += [f"vpsel{bit}s psel{bit}s 0 {pwl(starts, [vdd * (select >> bit & 1) for select in selects])}",
                  f"xpsel{bit}buf psel{bit} psel{bit}s vdd 0 sg13g2_buf_1"]
    lines += [".option method=trap", ".save v(vctrl)"]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {PRESET_STEP:.3g} {stop:.5e} 0 {PRESET_STEP:.3g}", "wrdata preset.txt v(vctrl)"]
    deck = (preamble(["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_tielo", "sg13g2_tiehi"]) + "\n".join(lines)
            + "\n.control\n" + "\n".join(control) + "\n.endc\n")
    return deck, starts[1:], stop


def settling(time, level, start, stop, tail=0.1, still=1e-3):
    """Final level and time constant of a step from start to stop.

    The time constant is the area under the remaining error over the step's size, which is
    exactly tau for one exponential and weighs a slow tail by its share of the step. The
    last share (tail) of the window must move by less than still (V), or the step has not settled.
    """
    time, level = np.asarray(time, float), np.asarray(level, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"too few points from {start:g} to {stop:g} s")
    time, level = time[inside], level[inside]
    late = time >= stop - tail * (stop - start)
    if np.ptp(level[late]) > still:
        raise BenchError(f"the step at {start:g} s moves by {np.ptp(level[late]) * 1e3:.2f} mV over its last {tail * 100:g} %")
    final = float(np.mean(level[late]))
    initial = level[0]
    if abs(final - initial) < 10 * still:
        raise BenchError(f"the step at {start:g} s is too small to time")
    error = (level - final) / (initial - final)
    tau = float(np.sum((error[1:] + error[:-1]) * np.diff(time)) / 2)
    if not 0 < tau < stop - start:
        raise BenchError(f"the step at {start:g} s gives no time constant")
    return final, tau


def preset(folder, vdd):
    deck, starts, stop = preset_deck(vdd)
    _, seconds = simulate(folder, "preset", deck)
    table = read_wave(Path(folder) / "preset.txt")
    ends = list(starts[1:]) + [stop]
    params, taus = {}, []
    for select, start, end in zip(PRESET_ORDER, starts, ends):
        final, tau = settling(table["time"], table["v(vctrl)"], start, end)
        params[f"preset_v{select}"] = final
        taus.append(tau)
    params["preset_tau_s"] = max(taus)
    if not params["preset_v0"] < params["preset_v1"] < params["preset_v2"]:
        raise BenchError("the preset taps are not in order")
    return params, seconds


# bias start-up

START_RELEASE = 100e-9
START_STOP = 8e-6
START_WITHIN = 0.01


def startup_deck(vdd):
    """pd falls at START_RELEASE and byp follows after BYPASS_CYCLES reference cycles; the three ring tails are the load."""
    bypass_end = START_RELEASE + BYPASS_CYCLES / REFERENCE_HZ
    lines = [f"vdd vdd 0 {vdd:g}", "xtie_high high vdd 0 sg13g2_tiehi",
             f"vpds pds 0 pwl(0 {vdd:g} {START_RELEASE - 100e-12:.5e} {vdd:g} {START_RELEASE:.5e} 0)",
             "xpdbuf pd pds vdd 0 sg13g2_buf_1", "xwire_pd pd 0 cparasitic c=5f",
             f"vbyps byps 0 pwl(0 {vdd:g} {bypass_end - 100e-12:.5e} {vdd:g} {bypass_end:.5e} 0)",
             "xbypbuf byp byps vdd 0 sg13g2_buf_1", "xwire_byp byp 0 cparasitic c=5f",
             "xbias vdd 0 pd ipump iota iofs bias",
             "xwire_ipump ipump 0 cparasitic c=5f", "xwire_iota iota 0 cparasitic c=5f", "xwire_iofs iofs 0 cparasitic c=10f",
             "xload_pump ipump 0 sink", "xload_ota iota 0 sink",
             f"vset vset 0 dc {HOLD_V:g}", "xsource vset vctrl 0 rppd w=2u l=10u", "xwire_vctrl vctrl 0 cparasitic c=15f",
             "xv2i vdd 0 vctrl iofs byp itail v2i", "xwire_itail itail 0 cparasitic c=10f",
             "* ring stages held still with both inputs high, the tails measured through vtail",
             "vtail tails 0 0"]
    for stage in range(1, 4):
        lines += [f"xs{stage} vdd tails high high op{stage} on{stage} itail low low low low ringstage"]
    lines += [".subckt sink in vss", "xm1 in in vss vss sg13_lv_nmos w=2u l=0.5u", ".ends sink",
              ".option method=trap", ".save i(vtail) v(pd)"]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran 2n {START_STOP:.5e} 0 2n", "wrdata startup.txt v(pd) i(vtail)"]
    return (preamble(["sg13g2_buf_1", "sg13g2_tielo", "sg13g2_tiehi"]) + "\n".join(lines)
            + "\n.control\n" + "\n".join(control) + "\n.endc\n")


def start_time(time, current, release, within=START_WITHIN, tail=0.1):
    """Time from release until current stays within a share of its final value (the mean of the last tail of the run)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    late = time >= time[-1] - tail * (time[-1] - release)
    final = float(np.mean(current[late]))
    if final == 0 or np.ptp(current[late]) > within * abs(final) / 4:
        raise BenchError("the tail current has not settled by the end of the start-up run")
    outside = np.nonzero((time >= release) & (np.abs(current - final) > within * abs(final)))[0]
    if outside.size == 0:
        raise BenchError("the tail current is already within its final value at release")
    last = outside[-1]
    if last + 1 >= time.size:
        raise BenchError("the tail current leaves its final value at the end of the run")
    # interpolate where the error comes back inside
    error = np.abs(current - final) - within * abs(final)
    share = error[last] / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - release)


def startup(folder, vdd):
    _, seconds = simulate(folder, "startup", startup_deck(vdd))
    table = read_wave(Path(folder) / "startup.txt")
    falling = crossings(table["time"], table["v(pd)"], vdd / 2, "fall")
    if falling.size != 1:
        raise BenchError(f"pd falls {falling.size} times in the start-up run")
    return {"bias_start_s": start_time(table["time"], -table["i(vtail)"], falling[0])}, seconds


# divider

DIVIDER_HZ = 1e9
DIVIDER_CODES = (0, 4)
DIVIDER_SKIP = 12e-9
# The cells' state at the operating point puts the first fdiv edge anywhere in the first
# period, so the run holds two periods of N = 20 after the skip, and 2 ns for the last edge.
DIVIDER_STOP = DIVIDER_SKIP + 2 * (16 + max(DIVIDER_CODES)) / DIVIDER_HZ + 2e-9


def divider_deck(vdd):
    """One divider for each p in DIVIDER_CODES, each clocked through its own kit buffer from one source."""
    period = 1 / DIVIDER_HZ
    lines = [f"vdd vdd 0 {vdd:g}", "xtie_low low vdd 0 sg13g2_tielo", "xtie_high high vdd 0 sg13g2_tiehi",
             f"vclks clks 0 pulse(0 {vdd:g} 2n 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})", "rclk clks clkin 50"]
    saved = []
    for code in DIVIDER_CODES:
        ties = " ".join("high" if code >> bit & 1 else "low" for bit in range(4))
        lines += [f"xclkbuf{code} clk{code} clkin vdd 0 sg13g2_buf_1", f"xwire_clk{code} clk{code} 0 cparasitic c=8f",
                  f"xdivider{code} vdd 0 clk{code} {ties} fdiv{code} fcal{code} divider",
                  f"xwire_fdiv{code} fdiv{code} 0 cparasitic c=5f", f"xwire_fcal{code} fcal{code} 0 cparasitic c=5f",
                  f"xdetector{code} q{code} qn{code} fdiv{code} qn{code} vdd vdd 0 sg13g2_dfrbp_1",
                  f"xcounter{code} c{code} cn{code} fcal{code} cn{code} vdd vdd 0 sg13g2_dfrbp_1"]
        saved += [f"v(clk{code})", f"v(fdiv{code})", f"v(fcal{code})"] + [f"v(xdivider{code}.out{cell})" for cell in range(4)]
    # the held TSPC nodes float at dc, so rshunt gives the operating point a path
    lines += [".option method=trap rshunt=1e12", NO_GMIN_STEPPING, ".save " + " ".join(saved)]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran 20p {DIVIDER_STOP:.5e} 0 20p", "wrdata divider.txt " + " ".join(saved)]
    return (preamble(["sg13g2_buf_1", "sg13g2_tielo", "sg13g2_tiehi", "sg13g2_dfrbp_1"]) + "\n".join(lines)
            + "\n.control\n" + "\n".join(control) + "\n.endc\n")


def chain_delay(output_edges, chain):
    """Mean delay from the clock edge that starts each output edge, traced back through the chain's rising edges.

    chain lists the rising edges of each cell output from the output's driver back to the clock.
    Every cell in the chain switches on its input's rising edge, so each step takes the
    latest input edge before the output edge.
    """
    delays = []
    for edge in np.asarray(output_edges, float):
        time = edge
        for inputs in chain:
            before = np.asarray(inputs, float)
            before = before[before < time]
            if before.size == 0:
                raise BenchError(f"no input edge before the output edge at {edge:g} s")
            time = before[-1]
        delays.append(edge - time)
    if not delays:
        raise BenchError("no output edge to time")
    delays = np.array(delays)
    if np.ptp(delays) > 0.1 * np.mean(delays):
        raise BenchError("the divider's delay differs from edge to edge by more than 10 %")
    return float(np.mean(delays))


def divider(folder, vdd):
    _, seconds = simulate(folder, "divider", divider_deck(vdd))
    table = read_wave(Path(folder) / "divider.txt")

    def rising(name):
        found = crossings(table["time"], table[name], vdd / 2, "rise", hysteresis=0.1 * vdd)
        return found[found > DIVIDER_SKIP] if name.startswith("v(f") else found

    delays = {}
    for code in DIVIDER_CODES:
        cells = [rising(f"v(xdivider{code}.out{cell})") for cell in range(4)]
        clock = rising(f"v(clk{code})")
        periods = np.diff(rising(f"v(fdiv{code})")) * DIVIDER_HZ
        if periods.size < 1 or np.any(np.abs(periods - (16 + code)) > 0.01):
            raise BenchError(f"the divider with p = {code} does not divide by {16 + code}")
        delays[f"div{code}"] = chain_delay(rising(f"v(fdiv{code})"), [cells[3], cells[2], cells[1], cells[0], clock])
        delays[f"cal{code}"] = chain_delay(rising(f"v(fcal{code})"), [cells[2], cells[1], cells[0], clock])
    # the larger delay is kept for the loop's phase; the counts are made with p = 0
    return {"div_delay_s": max(delays[f"div{code}"] for code in DIVIDER_CODES), "cal_delay_s": delays["cal0"]}, seconds, delays


def pump_and_detector(folder, vdd):
    """The pump's operating points take a few seconds each on the extracted cell, so they run
    in two halves beside the impedance run. The detector's run needs the current at its code,
    which the first half measures."""
    half = CODES // 2
    assert DETECTOR_CODE < half

    def first_half():
        params, cpu = pump_currents(folder, vdd, range(half), "pump_low")
        found, seconds = detector(folder, vdd, params[f"icp_up_{DETECTOR_CODE}"])
        return params | found, cpu + seconds

    results = together(first_half, lambda: pump_currents(folder, vdd, range(half, CODES), "pump_high"),
                       lambda: pump_impedance(folder, vdd))
    params = {key: value for found, _ in results for key, value in found.items()}
    check_pump(params)
    return params, sum(seconds for _, seconds in results)


def fit_blocks(folder, vdd, *more):
    """Runs every block at the corner that signoff set, writes folder/model.params and returns
    (params, CPU s). The block runs are independent and run at once; jobs given as more run
    beside them and add nothing to the CPU count."""
    folder = Path(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    params, cpu = {"vdd": float(vdd)}, 0.0

    runs = (oscillator, pump_and_detector, preset, startup, divider)
    results = together(*(lambda run=run: run(folder, vdd) for run in runs), *more)
    for found, seconds, *_ in results[:len(runs)]:
        params |= found
        cpu += seconds

    where = ", ".join([corner] + [f"{os.environ[name]}{unit}" for name, unit in
                                  (("SIGNOFF_PROCESS", ""), ("SIGNOFF_VDD", " V"), ("SIGNOFF_TEMP", " C")) if os.environ.get(name)])
    write_params(folder / "model.params", params, where)
    return params, cpu


if __name__ == "__main__":
    from benches.ngspice import environment

    try:
        run_folder, supply = environment()
        fitted, cpu_s = fit_blocks(run_folder, supply)
    except (BenchError, WaveError) as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
    for key, number in fitted.items():
        print(f"{key} = {number:.6g}")
    print(f"fit_cpu_s = {cpu_s:.1f}")
