import math
from pathlib import Path

import numpy as np
import pytest

from benches.ngspice import BenchError
from benches.noise_runs import KICK_RUNS, check_totals, device_shares, kick_times, pair_device, read_period, read_spectrum, tail_device

CASES = Path(__file__).resolve().parent / "cases"


# kick schedule and period

@pytest.mark.parametrize("kinds", [("node", "pair", "double"), *KICK_RUNS.values()])
@pytest.mark.parametrize("error", [-3e-3, -6e-4, 0.0, 6e-4, 1.5e-3])
def test_kicks_cover_the_cycle_when_the_period_is_off(error, kinds):
    period = 1e-9
    true_period = period * (1 + error)
    times = kick_times(period, kinds)
    assert {kind: times[kind].size for kind in times} == {kind: {"double": 12}.get(kind, 30) for kind in kinds}
    starts = np.sort(np.concatenate(list(times.values())))
    assert np.min(np.diff(starts)) > 4 * period
    assert starts[0] == pytest.approx(12e-9, abs=period)
    if "double" in kinds:
        assert times["double"].min() > max(times[kind].max() for kind in kinds if kind != "double")
    for kind, kicks in times.items():
        phases = np.sort(np.mod(kicks / true_period, 1.0))
        gaps = np.diff(np.append(phases, phases[0] + 1))
        assert gaps.max() < (0.1 if kind != "double" else 0.16), kind


def test_the_kick_runs_hold_every_kind_once():
    kinds = [kind for run in KICK_RUNS.values() for kind in run]
    assert sorted(kinds) == ["double", "node", "pair"]
    assert "node" in next(iter(KICK_RUNS.values())), "the bias levels come from the clean cycle before the first run's node kicks"


@pytest.mark.parametrize("kinds", [(), ("node", "wrong"), ("triple",)])
def test_unknown_kick_kinds_fail(kinds):
    with pytest.raises(BenchError):
        kick_times(1e-9, kinds)


def ring_table(path, period, amplitude, stop=42e-9, step=5e-12):
    time = np.arange(0, stop, step)
    wave = amplitude * np.sin(2 * math.pi * time / period)
    rows = ["time v(xvco.op1) v(xvco.on1)"] + [f"{t:.6e} {v / 2 + 0.6:.6e} {-v / 2 + 0.6:.6e}" for t, v in zip(time, wave)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_period_of_a_known_ring(tmp_path):
    assert read_period(ring_table(tmp_path / "period.txt", 1.0013e-9, 1.0), 4, 0.5) == pytest.approx(1.0013e-9, rel=1e-5)
    assert read_period(ring_table(tmp_path / "period.txt", 1.1e-9, 1.0), 4, 0.5) == pytest.approx(1.1e-9, rel=1e-5)


def test_a_ring_that_does_not_oscillate_fails(tmp_path):
    with pytest.raises(BenchError, match="does not oscillate"):
        read_period(ring_table(tmp_path / "period.txt", 1e-9, 0.01), 4, 0.5)
    with pytest.raises(BenchError, match="does not oscillate"):
        read_period(ring_table(tmp_path / "period.txt", 5e-9, 1.0), 4, 0.5)
    with pytest.raises(BenchError):
        read_period(CASES / "table_garbled.txt", 4, 0.5)


@pytest.mark.parametrize("case", ["noise_spectrum_nan.txt", "noise_spectrum_negative.txt", "table_garbled.txt"])
def test_bad_noise_spectrum_fails(case):
    with pytest.raises(BenchError):
        read_spectrum(CASES / case)


def test_noise_spectrum_is_squared():
    freqs, density = read_spectrum(CASES / "noise_spectrum_good.txt")
    assert freqs[0] == pytest.approx(1e3)
    assert density[0] == pytest.approx(4e-18, rel=1e-9)


def test_pair_device_from_the_ring_stage(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ringstage vdd vss inp inn outp outn itail\n"
                       "xm1 outn inp tail vss sg13_lv_nmos w=7u l=0.13u ng=2\n"
                       "XM2 outp inn tail vss sg13_lv_nmos w=7u l=0.13u ng=2\n"
                       "xm5 outp outn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2\n.ends ringstage\n")
    assert pair_device(netlist) == ("xm2", "sg13_lv_nmos")
    netlist.write_text(".subckt ringstage vdd vss outp\nxm5 outp outn vdd vdd sg13_lv_pmos w=4u l=0.13u\n.ends\n")
    with pytest.raises(BenchError):
        pair_device(netlist)


def test_tail_device_from_the_ring_stage(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt v2i a b\nxm9 itail itail vss vss sg13_lv_nmos w=3u l=0.26u\n.ends\n"
                       ".subckt ringstage vdd vss inp inn outp outn itail\n"
                       "xm1 outn inp tail vss sg13_lv_nmos w=7u l=0.13u ng=2\n"
                       "xm3 tail itail vss vss sg13_lv_nmos w=24u l=0.26u ng=4\n.ends ringstage\n")
    assert tail_device(netlist) == "sg13_lv_nmos w=24u l=0.26u ng=4"
    netlist.write_text(".subckt ringstage vdd vss itail\nxm1 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(BenchError):
        tail_device(netlist)


def test_device_shares_add_the_parts_in_power():
    shares = device_shares(CASES / "noise_totals.txt")
    assert list(shares) == ["xv2i.xm9", "xv2i.xr1"]
    assert shares["xv2i.xm9"] == pytest.approx(25 / 34, rel=1e-6)
    assert shares["xv2i.xr1"] == pytest.approx(9 / 34, rel=1e-6)


def test_device_shares_without_totals_fail():
    with pytest.raises(BenchError):
        device_shares(CASES / "noise_spectrum_good.txt")


@pytest.mark.parametrize("case", ["noise_totals_nan.txt", "noise_totals_negative.txt", "noise_spectrum_good.txt"])
def test_negative_nan_or_missing_noise_totals_fail(case):
    with pytest.raises(BenchError):
        check_totals(CASES / case)
    with pytest.raises(BenchError):
        device_shares(CASES / case)
