import re
from pathlib import Path

import pytest

from benches.spur import verified_window

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = (1.14, 1.2, 1.26)


def deck_window(deck, vdd):
    """The window ends that a deck's .param lines compute at a supply."""
    text = (ROOT / "benches" / deck).read_text()
    ends = {}
    for name in ("window_low", "window_high"):
        match = re.search(rf"(?m){name}\s*=\s*\{{([^}}]*)\}}", text)
        if not match:
            raise AssertionError(f"{deck} computes no {name}")
        ends[name] = eval(match[1], {"min": min, "max": max, "vdd": vdd})
    return ends["window_low"], ends["window_high"]


@pytest.mark.parametrize("deck", ["pump.sp", "ring.sp"])
@pytest.mark.parametrize("vdd", SUPPLIES)
def test_decks_verify_the_same_window(deck, vdd):
    assert deck_window(deck, vdd) == pytest.approx(verified_window(vdd), abs=1e-9)


def test_window_ends():
    assert verified_window(1.14) == pytest.approx((0.3225, 0.85))
    assert verified_window(1.2) == pytest.approx((0.34, 0.86))
    assert verified_window(1.26) == pytest.approx((0.35, 0.9025))


def test_a_deck_without_the_window_fails():
    with pytest.raises(AssertionError):
        deck_window("bypass.sp", 1.2)
