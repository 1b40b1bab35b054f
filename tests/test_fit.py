import math
import re

import numpy as np
import pytest

from benches import fit
from benches.fit import (BenchError, band_table, guess_hz, scaled_guess, both_high, chain_delay, detector_deck, echoed, fit_filter, param_names,
                         preset_deck, read_params, read_wave, segment_frequencies, segments, settling, start_time, switching_delay, sweep_points,
                         write_params)


def full_params():
    return {name: 1e-9 * (k + 1) for k, name in enumerate(param_names())}


def test_parameter_file_round_trip(tmp_path):
    params = full_params()
    write_params(tmp_path / "model.params", params, "tt")
    text = (tmp_path / "model.params").read_text()
    assert text.startswith("# ") and "tt" in text.splitlines()[0]
    assert "f_15_850 = " in text and "icp_dn_15 = " in text
    assert read_params(tmp_path / "model.params") == pytest.approx(params, rel=1e-8)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("filter_r = ", "filter_r = x"),
    lambda text: text.replace("v2i_pole_hz = ", "v2i_pole_hz "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("cal_delay_s")),
    lambda text: text + "spare = 1\n",
    lambda text: text + "vdd = 1.2\n",
    lambda text: text.replace("vdd = ", "vdd = nan #"),
])
def test_garbled_parameter_files_fail(tmp_path, edit):
    write_params(tmp_path / "model.params", full_params(), "tt")
    path = tmp_path / "model.params"
    path.write_text(edit(path.read_text()))
    with pytest.raises(BenchError):
        read_params(path)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_params(tmp_path / "none.params")


def test_writing_needs_every_name(tmp_path):
    params = full_params()
    del params["preset_tau_s"]
    with pytest.raises(BenchError):
        write_params(tmp_path / "model.params", params, "tt")
    params = full_params() | {"spare": 1.0}
    with pytest.raises(BenchError):
        write_params(tmp_path / "model.params", params, "tt")


def test_echoed_values():
    text = "x\nicp_up_3 = 8.5E-05\nv2i_pole_hz = -1\n"
    assert echoed(text, "icp_up_3") == pytest.approx(85e-6)
    with pytest.raises(BenchError):
        echoed(text, "icp_up_4")
    with pytest.raises(BenchError):
        echoed(text + "icp_up_3 = 1\n", "icp_up_3")
    with pytest.raises(BenchError):
        echoed("a = nan\n", "a")
    with pytest.raises(BenchError):
        echoed("a = 1.2.3\n", "a")


def grid(bands=16, levels=5):
    return np.array([[1.6e9 / (1 + 0.08 * band) * (1 + 0.04 * level) for level in range(levels)] for band in range(bands)])


def test_band_table_in_sweep_order():
    table = band_table(grid().ravel())
    assert table[0, 350] == pytest.approx(1.6e9)
    assert table[0, 475] == pytest.approx(1.6e9 * 1.04)
    assert table[1, 350] == pytest.approx(1.6e9 / 1.08)
    assert table[15, 850] == pytest.approx(1.6e9 / 2.2 * 1.16)
    assert list(table)[:6] == sweep_points()[:6]


@pytest.mark.parametrize("band, level, factor", [(7, 2, 1.2), (7, 2, 0.8), (0, 0, 0.5), (15, 4, 1.5)])
def test_band_tables_out_of_order_fail(band, level, factor):
    frequencies = grid()
    frequencies[band, level] *= factor
    with pytest.raises(BenchError):
        band_table(frequencies.ravel())


def test_short_or_garbled_band_tables_fail():
    with pytest.raises(BenchError):
        band_table(grid().ravel()[:-1])
    frequencies = grid().ravel()
    frequencies[10] = np.nan
    with pytest.raises(BenchError):
        band_table(frequencies)


def test_segment_frequencies_from_rising_edges():
    edges = np.concatenate([np.arange(0, 20e-9, 1e-9), np.arange(20e-9, 40e-9, 2e-9)])
    found = segment_frequencies(edges, [3.5e-9, 25e-9], [20e-9, 40e-9])
    assert found == pytest.approx([1e9, 0.5e9])


def test_a_segment_with_too_few_edges_fails():
    edges = np.arange(0, 20e-9, 4e-9)
    with pytest.raises(BenchError):
        segment_frequencies(edges, [2e-9], [20e-9])


def test_segments_hold_five_edges_at_the_margin():
    points = sweep_points()
    starts, settled, stop = segments(points, guess_hz, 1.15)
    ends = np.append(starts[1:], stop)
    assert np.all(np.diff(starts) > 0) and np.all(settled > starts)
    assert all((end - start) * guess_hz(*point) / 1.15 >= 5 - 1e-9 for point, start, end in zip(points, settled, ends))
    assert not all((end - start) * guess_hz(*point) / 1.2 >= 5 for point, start, end in zip(points, settled, ends))


def test_probe_holds_band_15_at_the_slow_cold_crossing():
    starts, settled, stop = segments([(0, 600), (15, 600)], guess_hz, 3.0)
    # band 15 at 0.60 V ran at 0.72 of the guess at ss, 1.14 V, -40 C
    assert (stop - settled[1]) * 0.72 * guess_hz(15, 600) >= 5 * 2


def test_scaled_guess_follows_both_ends():
    guess = scaled_guess([0.5 * guess_hz(0, 600), 0.8 * guess_hz(15, 600)])
    assert guess(0, 350) == pytest.approx(0.5 * guess_hz(0, 350))
    assert guess(15, 850) == pytest.approx(0.8 * guess_hz(15, 850))
    assert guess(5, 600) == pytest.approx(0.6 * guess_hz(5, 600))
    with pytest.raises(BenchError):
        scaled_guess([0.0, 1e9])
    with pytest.raises(BenchError):
        scaled_guess([float("nan"), 1e9])


def test_filter_fit_recovers_r_c1_c2():
    r, c1, c2, conductance = 12.3e3, 41e-12, 1.05e-12, 1e-6
    freqs = np.geomspace(1e4, 3e7, 60)
    s = 2j * np.pi * freqs
    impedance = 1 / (conductance + s * c2 + s * c1 / (1 + s * r * c1))
    fitted = fit_filter(freqs, impedance)
    assert fitted["filter_r"] == pytest.approx(r, rel=1e-6)
    assert fitted["filter_c1"] == pytest.approx(c1, rel=1e-6)
    assert fitted["filter_c2"] == pytest.approx(c2, rel=1e-6)


def test_filter_fit_rejects_a_plain_capacitor_and_garbage():
    freqs = np.geomspace(1e4, 3e7, 60)
    with pytest.raises(BenchError):
        fit_filter(freqs, 1 / (2j * np.pi * freqs * 42e-12) * (1 + 0.3 * np.sin(np.arange(60))))
    with pytest.raises(BenchError):
        fit_filter(freqs[:5], np.ones(5))
    impedance = np.ones(60, complex)
    impedance[3] = np.nan
    with pytest.raises(BenchError):
        fit_filter(freqs, impedance)


def test_settling_gives_the_time_constant_of_one_exponential():
    time = np.linspace(0, 3e-6, 30001)
    level = 0.4 + 0.2 * np.exp(-time / 40e-9)
    final, tau = settling(time, level, 0, 3e-6)
    assert final == pytest.approx(0.4, abs=1e-9)
    assert tau == pytest.approx(40e-9, rel=1e-3)


def test_settling_weighs_a_slow_tail_by_its_share():
    time = np.linspace(0, 6e-6, 60001)
    level = 0.8 - 0.4 * (0.96 * np.exp(-time / 5e-9) + 0.04 * np.exp(-time / 600e-9))
    final, tau = settling(time, level, 0, 6e-6)
    assert final == pytest.approx(0.8, abs=1e-5)
    assert tau == pytest.approx(0.96 * 5e-9 + 0.04 * 600e-9, rel=0.01)


def test_settling_that_has_not_finished_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(BenchError):
        settling(time, 0.4 + 0.2 * np.exp(-time / 400e-9), 0, 1e-6)
    with pytest.raises(BenchError):
        settling(time, np.full(time.size, 0.6), 0, 1e-6)


def test_start_time_within_one_percent():
    time = np.linspace(0, 8e-6, 8001)
    release = 1e-6
    current = np.where(time < release, 0.0, 100e-6 * (1 - np.exp(-(time - release) / 200e-9)))
    assert start_time(time, current, release) == pytest.approx(200e-9 * math.log(100), rel=1e-2)


def test_start_time_sees_a_late_excursion():
    time = np.linspace(0, 8e-6, 8001)
    current = np.where(time < 1e-6, 0.0, 100e-6)
    current = current + np.where((time > 3e-6) & (time < 3.5e-6), 2e-6, 0.0)
    assert start_time(time, current, 1e-6) == pytest.approx(2.5e-6, abs=2e-9)


def test_start_time_fails_when_the_current_still_moves():
    time = np.linspace(0, 8e-6, 8001)
    with pytest.raises(BenchError):
        start_time(time, 100e-6 * time / 8e-6, 1e-6)


def test_both_high_takes_the_overlap():
    up_rises, up_falls = np.array([5.0e-9, 25.2e-9]), np.array([5.3e-9, 25.45e-9])
    down_rises, down_falls = np.array([5.05e-9, 25.0e-9]), np.array([5.32e-9, 25.5e-9])
    assert both_high(up_rises, up_falls, down_rises, down_falls, [5e-9, 25e-9]) == pytest.approx((0.25e-9 + 0.25e-9) / 2)
    with pytest.raises(BenchError):
        both_high(up_rises, up_falls[:1], down_rises, down_falls, [25e-9])


def test_switching_delay_from_the_reference_edge():
    time = np.linspace(0, 40e-9, 40001)
    current = np.where((time > 10.4e-9) & (time < 12e-9), 80e-6, 0.0) + np.where((time > 30.4e-9) & (time < 32e-9), 80e-6, 0.0)
    assert switching_delay(time, current, [10e-9, 30e-9], 40e-6) == pytest.approx(0.4e-9, abs=2e-12)
    with pytest.raises(BenchError):
        switching_delay(time, -current, [10e-9], 40e-6)


def test_detector_deck_keeps_the_leading_pair_a_period_apart(monkeypatch):
    monkeypatch.setattr(fit, "preamble", lambda cells: "")
    deck, edges = detector_deck(1.2)
    assert np.diff(edges) == pytest.approx([5e-9, 5e-9, 10e-9])
    stop = float(re.search(r"(?m)^tran 10p (\S+) 0 10p$", deck)[1])
    assert stop == pytest.approx(edges[-1] + 5e-9)
    # the reference rises at each edge and falls a quarter period later
    ref = re.search(r"(?m)^vrefs refs 0 pwl\((.*)\)$", deck)[1].split()
    assert [float(time) for time in ref[6:12:2]] == pytest.approx([5.5e-9, 5.6e-9, 8e-9])


def test_preset_deck_holds_each_tap_after_the_lead(monkeypatch):
    monkeypatch.setattr(fit, "preamble", lambda cells: "")
    deck, starts, stop = preset_deck(1.2)
    assert starts == pytest.approx([100e-9, 2.1e-6, 4.1e-6])
    assert stop == pytest.approx(6.1e-6)
    assert re.search(r"(?m)^tran 2e-09 6\.10000e-06 0 2e-09$", deck)


def test_pump_and_detector_decks_shunt_the_leakage_nodes(monkeypatch):
    monkeypatch.setattr(fit, "preamble", lambda cells: "")
    decks = [fit.pump_deck(1.14, codes=range(8)), fit.pump_deck(1.14, impedance=True), detector_deck(1.14)[0]]
    for deck in decks:
        assert re.search(r"(?m)^\.option rshunt=1e12$", deck)


def test_divider_run_holds_two_periods_at_n_20_after_the_skip(monkeypatch):
    monkeypatch.setattr(fit, "preamble", lambda cells: "")
    stop = float(re.search(r"(?m)^tran 20p (\S+) 0 20p$", fit.divider_deck(1.2))[1])
    # the latest first edge after the skip still leaves a second one inside the run
    assert stop - fit.DIVIDER_SKIP > 2 * 20 / fit.DIVIDER_HZ


def test_chain_delay_traces_back_to_the_causing_clock_edge():
    clock = np.arange(0, 100e-9, 1e-9)
    first = clock[::2] + 0.15e-9
    second = first[::2] + 0.15e-9
    output = second[::4] + 0.2e-9
    # delays past one clock period must still reach the right edge
    assert chain_delay(output[1:], [second, first, clock]) == pytest.approx(0.5e-9)
    assert chain_delay(second[1:], [first, clock]) == pytest.approx(0.3e-9)
    with pytest.raises(BenchError):
        chain_delay([0.1e-9], [first, clock])


def test_read_wave_drops_repeated_time_points(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(clk)\n 0.0 0.1\n 1e-9 0.2\n 1e-9 0.3\n 2e-9 0.4\n")
    table = read_wave(path)
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table["v(clk)"]) == [0.1, 0.2, 0.4]


@pytest.mark.parametrize("text", [
    " time v(clk)\n 0.0 0.1\n 2e-9 0.2\n 1e-9 0.3\n",
    " time v(clk)\n 0.0 0.1\n 1e-9\n 2e-9 0.3\n",
    " time v(clk)\n 0.0 0.1\n 1e-9 x\n 2e-9 0.3\n",
    " time v(clk)\n 0.0 0.1\n 1e-9 nan\n 2e-9 0.3\n",
    " time v(clk)\n 0.0 0.1\n",
    "",
])
def test_read_wave_fails_on_garbled_tables(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_wave(path)
    with pytest.raises(BenchError):
        read_wave(tmp_path / "missing.txt")
