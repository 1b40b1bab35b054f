import pytest

from measure.bands import bench_figures, figures, overlap_pct, read_bench, read_table
from measure.waves import WaveError


def table_text(spans, middle_share=0.5):
    """Bench lines for bands whose 350 and 850 mV frequencies are the given spans."""
    lines = []
    for band, (low, high) in enumerate(spans):
        middle = low + middle_share * (high - low)
        lines += [f"f_b{band}_350 = {low}", f"f_b{band}_600 = {middle}", f"f_b{band}_850 = {high}"]
    return "\n".join(lines)


def geometric_spans(top=1600.0, ratio=0.92, tuning=0.14):
    spans, centre = [], top
    for _ in range(16):
        spans.append((centre * (1 - tuning / 2), centre * (1 + tuning / 2)))
        centre *= ratio
    return spans


def test_overlap_of_known_spans():
    assert overlap_pct(900, 1000, 950, 1080) == pytest.approx(50.0)
    assert overlap_pct(950, 1080, 900, 1000) == pytest.approx(50.0)


def test_overlap_takes_the_narrower_span_in_either_order():
    assert overlap_pct(900, 1000, 980, 1180) == pytest.approx(20.0)
    assert overlap_pct(980, 1180, 900, 1000) == pytest.approx(20.0)


def test_gap_is_negative():
    assert overlap_pct(900, 1000, 1020, 1100) == pytest.approx(-25.0)


def test_falling_band_fails():
    with pytest.raises(WaveError):
        overlap_pct(1000, 900, 950, 1050)


def test_figures_of_a_known_band_set():
    spans = geometric_spans()
    found = figures(read_table(table_text(spans)))
    assert found["fmax_mhz"] == pytest.approx(1600 * 1.07)
    assert found["fmin_mhz"] == pytest.approx(1600 * 0.92 ** 15 * 0.93)
    assert found["tuning_min_pct"] == pytest.approx(14.0)
    assert found["overlap_min_pct"] == pytest.approx(100 * (1.07 * 0.92 - 0.93) / (0.14 * 0.92))


def test_worst_overlap_is_found_wherever_it_lies():
    for narrow in (2, 12):
        spans = geometric_spans()
        low, high = spans[narrow]
        spans[narrow] = (low + 0.4 * (high - low), high)
        found = figures(read_table(table_text(spans)))
        expected = min(overlap_pct(*spans[k], *spans[k + 1]) for k in range(15))
        assert found["overlap_min_pct"] == pytest.approx(expected)


def test_gain_counts_only_bands_that_reach_the_lock_range():
    spans = geometric_spans()
    found = figures(read_table(table_text(spans, middle_share=0.25)))
    reaching = [(low, high) for low, high in spans if high >= 800 and low <= 1000]
    slopes = [0.25 * (high - low) / 0.25 for low, high in reaching] + [0.75 * (high - low) / 0.25 for low, high in reaching]
    assert found["kvco_min_mhz_v"] == pytest.approx(min(slopes))
    assert found["kvco_max_mhz_v"] == pytest.approx(max(slopes))


def test_missing_point_fails():
    text = table_text(geometric_spans()).replace("f_b7_600", "f_b7_601")
    with pytest.raises(WaveError):
        read_table(text)


def test_garbled_value_fails():
    text = table_text(geometric_spans()).replace("f_b3_850 = ", "f_b3_850 = x")
    with pytest.raises(WaveError):
        read_table(text)


def bench_text(spans, low=0.34, high=0.86, middle_share=0.5):
    """Bench lines with the verified window's ends, each band tuning linearly through its 350 and 850 mV points."""
    lines = [table_text(spans, middle_share), f"window_low_v = {low}", f"window_high_v = {high}"]
    for band, (start, stop) in enumerate(spans):
        gain = (stop - start) / 0.5
        lines += [f"f_b{band}_low = {start + gain * (low - 0.35)}", f"f_b{band}_high = {stop + gain * (high - 0.85)}"]
    return "\n".join(lines)


def test_window_figures_of_a_known_band_set():
    spans = geometric_spans()
    found = bench_figures(read_bench(bench_text(spans)))
    gains = [(stop - start) / 0.5 for start, stop in spans]
    assert found["window_step_min_mhz"] == pytest.approx(min(gains) * 0.01)
    assert found["window_step_min_band"] == 15
    assert found["window_fmin_mhz"] == pytest.approx(spans[15][0] - gains[15] * 0.01)
    assert found["window_fmax_mhz"] == pytest.approx(spans[0][1] + gains[0] * 0.01)
    assert found["fmin_mhz"] == pytest.approx(spans[15][0])
    assert found["fmax_mhz"] == pytest.approx(spans[0][1])


def test_a_band_that_turns_back_at_either_end_gives_a_negative_step():
    for band in (2, 12):
        for end, line in (("high", "_high = "), ("low", "_low = ")):
            text = bench_text(geometric_spans())
            table, (ends, window) = read_bench(text)
            spans = geometric_spans()
            turned = spans[band][1] - 5 if end == "high" else spans[band][0] + 5
            text = text.replace(f"f_b{band}{line}{window[band, end]}", f"f_b{band}{line}{turned}")
            found = bench_figures(read_bench(text))
            assert found["window_step_min_mhz"] == pytest.approx(-5)
            assert found["window_step_min_band"] == band


def test_window_ends_on_a_row_level_are_one_level():
    spans = geometric_spans()
    text = bench_text(spans, low=0.35, high=0.9025)
    text = text.replace(f"f_b4_low = {spans[4][0]}", f"f_b4_low = {spans[4][0] + 0.2}")
    found = bench_figures(read_bench(text))
    gains = [(stop - start) / 0.5 for start, stop in spans]
    assert found["window_step_min_mhz"] == pytest.approx(min(gains) * 0.0525)


@pytest.mark.parametrize("change", [
    ("f_b9_high", "f_b9_top"),
    ("window_low_v = 0.34", "window_low_v = x"),
    ("window_high_v = 0.86\n", ""),
    ("window_low_v = 0.34", "window_low_v = 0.34\nwindow_low_v = 0.36"),
    ("window_low_v = 0.34", "window_low_v = 0.40"),
    ("window_high_v = 0.86", "window_high_v = 0.80"),
])
def test_missing_or_garbled_window_lines_fail(change):
    text = bench_text(geometric_spans()) + "\n"
    assert change[0] in text
    with pytest.raises(WaveError):
        read_bench(text.replace(*change))
