import re

import pytest

from benches.ring_segments import BAND_SETTLE, COUNTED, DECK, SETTLE, expected_period, generated, levels, segments
from benches.spur import verified_window


def test_deck_is_what_the_generator_writes():
    text = DECK.read_text()
    assert generated(text) == text


def test_segments_follow_each_other():
    table = segments()
    assert len(table) == 80
    for (_, _, _, finish, _), (_, _, start, _, _) in zip(table, table[1:]):
        assert start == pytest.approx(finish)


def test_every_segment_holds_its_periods_at_the_slowest_crossing():
    timing = dict(levels())
    for band, name, start, finish, settle in segments():
        assert finish - start >= settle + (COUNTED + 1) * expected_period(band, timing[name])


def test_first_segment_of_each_band_settles_longer():
    assert [settle for _, _, _, _, settle in segments()[:6]] == [BAND_SETTLE] + 4 * [SETTLE] + [BAND_SETTLE]
    assert BAND_SETTLE >= 2 * SETTLE


def test_slowest_point_fits_the_measured_frequency():
    # band 15 at 0.35 V read 362.7 MHz at ss, 1.14 V, -40 C
    band, name, start, finish, settle = segments()[76]
    assert (band, name, settle) == (15, "350", SETTLE)
    assert finish - start >= SETTLE + (COUNTED + 1) / 362.7e6


def test_each_band_runs_the_window_ends_around_the_row_levels():
    assert [name for name, _ in levels()] == ["low", "350", "600", "850", "high"]
    assert [name for _, name, _, _, _ in segments()[5:10]] == ["low", "350", "600", "850", "high"]
    assert "set levels = ( low 350 600 850 high )" in DECK.read_text()


@pytest.mark.parametrize("vdd", [1.14, 1.2, 1.26, 1.32])
def test_deck_window_is_the_verified_window(vdd):
    expressions = dict(re.findall(r"(?m)^\.param window_(low|high) = \{(.*)\}$", DECK.read_text()))
    assert set(expressions) == {"low", "high"}
    found = tuple(eval(expressions[end], {"min": min, "max": max, "vdd": vdd}) for end in ("low", "high"))
    assert found == pytest.approx(verified_window(vdd))


def test_lowest_window_end_times_the_low_segments():
    assert dict(levels())["low"] <= verified_window(1.14)[0] + 1e-9


def test_control_source_steps_through_the_levels():
    text = DECK.read_text()
    source = re.search(r"(?ms)^vcontrol .*?\)$", text)[0].replace("\n+", "")
    values = re.findall(r"(\S+n) (\{window_\w+\}|[\d.]+)", source)
    applied = [value for _, value in values[1::2]]
    assert applied[:5] == ["0.35", "0.6", "0.85", "{window_high}", "{window_low}"]
    assert len(applied) == 79


def test_deck_without_its_blocks_fails():
    with pytest.raises(SystemExit):
        generated(DECK.read_text().replace("* segment windows, written by", "* windows"))
    with pytest.raises(SystemExit):
        generated(DECK.read_text().replace("* end of segment sources", "*"))
