import math
import re

import pytest

from benches import loop
from benches.loop import RATIO, RATIOS, BenchError, loop_summary


def ratio_figures(bandwidth=lambda ratio: 2.0 + 0.01 * ratio, margin=lambda ratio: 70.0 - 0.5 * ratio):
    figures = {}
    for ratio in RATIOS:
        figures |= {f"band_{ratio}": 20 - ratio, f"icp_{ratio}": 8, f"bw_{ratio}_mhz": bandwidth(ratio), f"pm_{ratio}_deg": margin(ratio),
                    f"lock_{ratio}_us": 15.0 + 0.1 * ratio, f"vctrl_{ratio}_v": 0.6}
    return figures


# summary over ratios

def test_summary_takes_the_ends():
    summary = loop_summary(ratio_figures())
    assert summary == {"bw_min_mhz": pytest.approx(2.16), "bw_max_mhz": pytest.approx(2.20), "pm_min_deg": pytest.approx(60.0)}


def test_printed_numbers_are_read():
    figures = {name: str(value) for name, value in ratio_figures().items()}
    assert loop_summary(figures)["pm_min_deg"] == pytest.approx(60.0)


@pytest.mark.parametrize("missing", ["bw_16_mhz", "bw_20_mhz", "pm_18_deg"])
def test_missing_ratio_fails(missing):
    figures = ratio_figures()
    del figures[missing]
    with pytest.raises(BenchError):
        loop_summary(figures)


@pytest.mark.parametrize("garbled", [None, "", "2.1 MHz", math.nan, math.inf, "nan"])
def test_garbled_figure_fails(garbled):
    figures = ratio_figures()
    figures["bw_17_mhz"] = garbled
    with pytest.raises(BenchError):
        loop_summary(figures)


# shared part of blocks and gain

def cold(ratio, lock_s=15e-6, cal_error=0):
    return {"band": 20 - ratio, "icp": 8, "vctrl": 0.5 + 0.01 * ratio, "lock_s": lock_s, "cal_error": cal_error}


@pytest.fixture
def model_runs(monkeypatch, tmp_path):
    from model import loopgain
    from model import run as model

    started = []
    starts = {ratio: cold(ratio) for ratio in RATIOS}

    def cold_start(folder, params_file, ratio):
        started.append(ratio)
        return starts[ratio]

    def loop_figures(params, band, icp, ratio, vctrl):
        return {"fc_hz": 2e6 + 1e4 * ratio, "pm_deg": 60.0 + ratio / 10}

    monkeypatch.setattr(loop, "fit", lambda folder, vdd, *harnesses: ({"vdd": vdd}, tmp_path / "model.params"))
    monkeypatch.setattr(model, "cold_start", cold_start)
    monkeypatch.setattr(loopgain, "loop_figures", loop_figures)
    return tmp_path, starts, started


def test_trimmed_loop_gives_every_ratio(model_runs):
    folder, _, started = model_runs
    params, _, figures, aside = loop.trimmed_loop(folder, 1.2)
    assert aside is None and params == {"vdd": 1.2}
    assert started[0] == RATIO and sorted(started) == list(RATIOS)
    assert figures["bw_17_mhz"] == pytest.approx(2.17)
    assert figures["pm_20_deg"] == pytest.approx(62.0)
    assert figures["lock_16_us"] == pytest.approx(15.0)
    assert figures["band_18"] == 2 and figures["icp_18"] == 8


def test_beside_takes_the_codes_at_n_20(model_runs):
    folder, _, _ = model_runs
    seen = []

    def beside(params, start):
        seen.append(start)
        return "budget"

    *_, aside = loop.trimmed_loop(folder, 1.2, beside)
    assert aside == "budget" and seen == [cold(RATIO)]


@pytest.mark.parametrize("failure", [{"cal_error": 1}, {"lock_s": math.inf}])
def test_cold_start_without_lock_fails(model_runs, failure):
    folder, starts, _ = model_runs
    starts[18] = cold(18) | failure
    with pytest.raises(BenchError):
        loop.trimmed_loop(folder, 1.2)


def printed(text):
    return re.findall(r"^(\w+) = \S+$", text, re.MULTILINE)


def test_gain_prints_its_figures(model_runs, capsys):
    folder, _, _ = model_runs
    loop.gain_bench(folder, 1.2)
    names = printed(capsys.readouterr().out)
    per_ratio = [f"{kind}_{ratio}{unit}" for ratio in RATIOS
                 for kind, unit in (("band", ""), ("icp", ""), ("bw", "_mhz"), ("pm", "_deg"), ("vctrl", "_v"))]
    assert names == ["bw_min_mhz", "bw_max_mhz", "pm_min_deg"] + per_ratio + ["cpu_s"]


def test_blocks_keeps_its_model_figures(model_runs, monkeypatch, capsys):
    folder, _, _ = model_runs
    monkeypatch.setattr(loop, "logic_on_fit", lambda folder, params_file: ("tt", [], 12, 17.3, 6))
    monkeypatch.setattr(loop, "accepted_window", lambda params: (0.36, 0.84))
    monkeypatch.setattr(loop, "verified_window", lambda vdd: (0.35, 0.85))
    steps = {"cold_16": {"ratio": 16, "band": 8, "icp": 7}, "ratio_20": {"ratio": 20, "band": 4, "icp": 6},
             "ratio_16": {"ratio": 16, "band": 8, "icp": 8}}
    monkeypatch.setattr(loop, "bringup_on_fit", lambda folder, params_file: (["ratio_16_repeat"], 18, steps))
    monkeypatch.setattr(loop, "lock_voltage", lambda params, band, ratio: (0.6, 1e9))
    monkeypatch.setattr(loop, "bank_ratio_error", lambda params: (0.55, 5, 0.35))
    monkeypatch.setattr(loop, "best_halves", lambda fits: (18, 0.32))
    from benches import noise_runs
    monkeypatch.setattr(noise_runs, "noise_budget", lambda *run: ({"rj_ps": 9.5, "ring_ps": 7.2}, None))
    loop.blocks_bench(folder, 1.2)
    out = capsys.readouterr().out
    names = printed(out)
    per_ratio = [f"{kind}_{ratio}{unit}" for ratio in RATIOS
                 for kind, unit in (("band", ""), ("icp", ""), ("bw", "_mhz"), ("pm", "_deg"), ("lock", "_us"), ("vctrl", "_v"))]
    per_step = [f"fit_bringup_{step}_{kind}" for step in steps for kind in ("band", "icp", "bw_mhz")]
    assert names[:4 + len(per_ratio)] == ["model_bw_min_mhz", "model_bw_max_mhz", "model_pm_min_deg", "model_lock_us"] + per_ratio
    assert names[4 + len(per_ratio):] == ["fit_logic_failures", "fit_logic_checks", "fit_longest_lock_us", "fit_logic_stepped",
                                          "fit_bringup_failures", "fit_bringup_checks", "fit_bringup_bw_min_mhz",
                                          "fit_bringup_bw_max_mhz", "fit_bringup_pm_min_deg", *per_step,
                                          "window_accepted_low_v", "window_accepted_high_v",
                                          "window_verified_low_v", "window_verified_high_v", "window_margin_mv",
                                          "bank_ratio_error_pct", "bank_ratio_band", "bank_ratio_vctrl_v",
                                          "bank_ratio_best_halves", "bank_ratio_best_error_pct",
                                          "model_rj_ps", "noise_ring_ps", "cpu_s"]

    # the stand-in loop equations give 2.16 MHz at N = 16 and 2.20 at 20
    assert re.search(r"^fit_bringup_failures = 1$", out, re.MULTILINE)
    assert re.search(r"^fit_bringup_bw_min_mhz = 2\.16$", out, re.MULTILINE)
    assert re.search(r"^fit_bringup_bw_max_mhz = 2\.2$", out, re.MULTILINE)
    assert re.search(r"^fit_bringup_pm_min_deg = 61\.6$", out, re.MULTILINE)
    assert re.search(r"^fit_bringup_ratio_20_icp = 6$", out, re.MULTILINE)
