import pytest

from benches.ring_segments import COUNTED, DECK, SETTLE, expected_period, generated, segments


def test_deck_is_what_the_generator_writes():
    text = DECK.read_text()
    assert generated(text) == text


def test_segments_follow_each_other():
    table = segments()
    assert len(table) == 48
    for (_, _, _, finish), (_, _, start, _) in zip(table, table[1:]):
        assert start == pytest.approx(finish)


def test_every_segment_holds_its_periods_at_the_slowest_crossing():
    for band, volts, start, finish in segments():
        assert finish - start >= SETTLE + (COUNTED + 1) * expected_period(band, volts)


def test_slowest_point_fits_the_measured_frequency():
    # band 15 at 0.35 V read 362.7 MHz at ss, 1.14 V, -40 C
    band, volts, start, finish = segments()[45]
    assert (band, volts) == (15, 0.35)
    assert finish - start >= SETTLE + (COUNTED + 1) / 362.7e6


def test_deck_without_its_blocks_fails():
    with pytest.raises(SystemExit):
        generated(DECK.read_text().replace("* segment windows, written by", "* windows"))
    with pytest.raises(SystemExit):
        generated(DECK.read_text().replace("* end of segment sources", "*"))
