import math

import pytest

from benches.cold_sweep import SweepError, judge, summary, table_value, variant_scale, worst

HEADER = "# written by benches/logic_tb.sv from /tmp/model_slow.params with gain 1.000 and scale 0.94500\n"


def case(corner="slow", ratio=20, lock_us=15.0, error="", **changes):
    row = {"corner": corner, "ratio": ratio, "scale": 1.0, "phase_ns": 0.0, "lock_us": lock_us, "band": 3,
           "icp": 8, "vctrl": 0.6, "cal_error": 0, "held": True, "error": error}
    row.update(changes)
    row["result"] = judge(row)
    return row


# parameter files and variants

def test_table_value_reads_its_line():
    text = "# fit\nf_0_550 = 2e9\nf_0_600 = 1.13530184e+09\nf_10_600 = 7e8\n"
    assert table_value(text, "f_0_600") == 1.13530184e9


@pytest.mark.parametrize("text", ["f_0_475 = 1e9\n", "f_0_600 = 1e9\nf_0_600 = 1e9\n", "f_0_600 = fast\n",
                                  "f_0_600 = nan\n", "f_0_600 = -1e9\n", ""])
def test_table_value_missing_or_garbled_fails(text):
    with pytest.raises(SweepError):
        table_value(text, "f_0_600")


def test_variant_scale_known():
    assert variant_scale(HEADER + "vdd = 1.14\n") == 0.945


@pytest.mark.parametrize("text", ["vdd = 1.14\n", "", HEADER.replace("0.94500", "0.9x5"),
                                  HEADER.replace("gain 1.000", "gain 1.200"), "vdd = 1.14\n" + HEADER])
def test_variant_scale_missing_or_garbled_fails(text):
    with pytest.raises(SweepError):
        variant_scale(text)


# results

def test_judge():
    assert case(lock_us=19.99)["result"] == "pass"
    assert case(lock_us=20.01)["result"] == "over 20 us"
    assert case(lock_us=math.inf, held=False)["result"] == "no lock"
    assert case(lock_us=math.nan, error="verilator run of cold_tb failed")["result"] == "error"
    assert case(cal_error=1)["result"] == "cal_error"
    assert case(held=False)["result"] == "lost lock"


def test_worst_known_answer():
    rows = [case("tt", 16, 15.18), case("tt", 20, 15.16), case("slow", 20, 20.54), case("slow", 20, 14.60)]
    by_corner = worst(rows, lambda row: row["corner"])
    assert by_corner["tt"]["lock_us"] == 15.18
    assert by_corner["slow"]["lock_us"] == 20.54


@pytest.mark.parametrize("order", [1, -1])
def test_worst_unequal_in_both_orders(order):
    rows = [case(lock_us=15.22, phase_ns=0.0), case(lock_us=20.54, phase_ns=5.0)][::order]
    assert worst(rows, lambda row: row["ratio"])[20]["phase_ns"] == 5.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_no_lock_beats_any_time(order):
    rows = [case(lock_us=39.0), case(lock_us=math.inf, held=False)][::order]
    assert math.isinf(worst(rows, lambda row: 0)[0]["lock_us"])


def test_worst_leaves_out_errors():
    stopped = case(lock_us=math.nan, error="the model printed no held")
    assert worst([stopped], lambda row: 0) == {0: None}
    assert worst([stopped, case(lock_us=15.0), stopped], lambda row: 0)[0]["lock_us"] == 15.0


def test_summary_counts_every_failure():
    rows = [case(lock_us=15.0), case(lock_us=20.54), case(lock_us=math.inf, held=False),
            case(lock_us=math.nan, error="cold_tb: lock is high with a phase error of 0.700 ns"),
            case(cal_error=1)]
    lines = summary(rows, ["slow"], [20])
    assert "slow: longest lock no lock (scale 1.000, phase 0.0 ns)" in lines
    assert "cases = 5" in lines
    assert "over 20 us or without lock = 2" in lines
    assert "error = 1" in lines
    assert "cal_error = 1" in lines
    assert sum(line.startswith("FAIL ") for line in lines) == 4
