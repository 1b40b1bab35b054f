import shutil
from pathlib import Path

import pytest

from measure.flow import (FlowReportError, derate_pct, figures, logic_area_um2, main, path_slacks, route_violations,
                          worst_slack)

CASES = Path(__file__).parent / "cases"
STAGE = Path("ihp-sg13g2/pll_ctrl/base")


def reversed_paths(source, target):
    paths = source.read_text().split("Startpoint: ")[1:]
    target.write_text("".join("Startpoint: " + path for path in reversed(paths)))
    return target


def test_slacks_in_report_order_with_their_signs():
    assert path_slacks(CASES / "flow_setup.rpt") == [-0.137, 8.873, 6.635]
    assert path_slacks(CASES / "flow_hold.rpt") == [0.404, -0.026]


def test_worst_slack_in_both_orders(tmp_path):
    for name, worst in (("flow_setup.rpt", -0.137), ("flow_hold.rpt", -0.026)):
        assert worst_slack(CASES / name) == worst
        assert worst_slack(reversed_paths(CASES / name, tmp_path / name)) == worst


def test_garbled_slack_fails():
    with pytest.raises(FlowReportError, match="unread slack line"):
        worst_slack(CASES / "flow_hold_garbled.rpt")


def test_slack_against_its_verdict_fails(tmp_path):
    report = tmp_path / "setup.rpt"
    report.write_text((CASES / "flow_setup.rpt").read_text().replace("-0.137   slack", "0.137   slack"))
    with pytest.raises(FlowReportError, match="marked VIOLATED"):
        worst_slack(report)


def test_miss_below_the_last_digit_stays_a_miss(tmp_path):
    report = tmp_path / "hold.rpt"
    report.write_text((CASES / "flow_hold.rpt").read_text().replace("-0.026   slack", "-0.000   slack"))
    assert worst_slack(report) == -0.001


def test_path_without_slack_fails(tmp_path):
    report = tmp_path / "setup.rpt"
    report.write_text((CASES / "flow_setup.rpt").read_text().replace("8.873   slack (MET)", ""))
    with pytest.raises(FlowReportError, match="3 paths but 2 slacks"):
        worst_slack(report)


def test_empty_and_missing_reports_fail(tmp_path):
    (tmp_path / "hold.rpt").write_text("No paths found.\n")
    with pytest.raises(FlowReportError, match="no path"):
        worst_slack(tmp_path / "hold.rpt")
    with pytest.raises(FlowReportError, match="missing"):
        worst_slack(tmp_path / "setup.rpt")


def test_route_violations_are_the_last_count():
    assert route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.log") == 2


def test_clean_route(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert route_violations(tmp_path / "drc.rpt", tmp_path / "route.log") == 0


def test_route_report_and_log_must_agree(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    with pytest.raises(FlowReportError, match="lists 0 violations, the log counts 2"):
        route_violations(tmp_path / "drc.rpt", CASES / "flow_route.log")


def test_route_without_count_or_report_fails(tmp_path):
    (tmp_path / "route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowReportError, match="no violation count"):
        route_violations(CASES / "flow_route_drc.rpt", tmp_path / "route.log")
    with pytest.raises(FlowReportError, match="missing"):
        route_violations(tmp_path / "drc.rpt", CASES / "flow_route.log")


def test_derate_from_one_path_with_and_without():
    assert derate_pct(CASES / "flow_derate.rpt") == pytest.approx(5.0)


def test_derate_is_the_lesser_side(tmp_path):
    text = (CASES / "flow_derate.rpt").read_text()
    early = tmp_path / "early.rpt"
    early.write_text(text.replace("0.969000   data arrival time", "0.975000   data arrival time"))
    assert derate_pct(early) == pytest.approx(4.0)


def test_swapped_sections_give_no_derate(tmp_path):
    text = (CASES / "flow_derate.rpt").read_text()
    swapped = tmp_path / "swapped.rpt"
    swapped.write_text(text.replace("underated", "swap").replace("derated", "underated").replace("swap", "derated"))
    assert derate_pct(swapped) < 0


def test_derate_without_a_section_or_arrival_fails(tmp_path):
    text = (CASES / "flow_derate.rpt").read_text()
    short = tmp_path / "short.rpt"
    short.write_text(text.split("underated min")[0])
    with pytest.raises(FlowReportError, match="no section underated min"):
        derate_pct(short)
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text(text.replace(" 1.176000   data arrival time", " 1.176 000   data arrival time", 1))
    with pytest.raises(FlowReportError, match="derated max section holds no single path"):
        derate_pct(garbled)
    unequal = tmp_path / "unequal.rpt"
    unequal.write_text(text.replace("-1.176000   data arrival time", "-1.167000   data arrival time"))
    with pytest.raises(FlowReportError, match="derated max section holds no single path"):
        derate_pct(unequal)


def test_area_from_the_synthesis_report():
    assert logic_area_um2(CASES / "flow_synth_stat.txt") == pytest.approx(53214.5754)


def test_area_line_missing_garbled_or_repeated_fails(tmp_path):
    text = (CASES / "flow_synth_stat.txt").read_text()
    line = "   Chip area for module '\\pll_ctrl': 53214.575400"
    assert line in text
    cases = {
        "none.txt": (text.replace(line, ""), "0 chip area lines"),
        "twice.txt": (text.replace(line, line + "\n" + line), "2 chip area lines"),
        "garbled.txt": (text.replace(line, line.replace("53214.575400", "53214,575400")), "unread area"),
        "other.txt": (text.replace(line, line.replace("pll_ctrl", "pll_ctrl_edge_counter")), "unread area line"),
        "nan.txt": (text.replace(line, line.replace("53214.575400", "nan")), "area nan"),
        "zero.txt": (text.replace(line, line.replace("53214.575400", "0")), "area 0.0"),
    }
    for name, (garbled, message) in cases.items():
        path = tmp_path / name
        path.write_text(garbled)
        with pytest.raises(FlowReportError, match=message):
            logic_area_um2(path)
    with pytest.raises(FlowReportError, match="is missing"):
        logic_area_um2(tmp_path / "absent.txt")


def run_folder(root):
    for corner in ("slow", "fast"):
        timing = root / "timing" / corner
        timing.mkdir(parents=True)
        shutil.copy(CASES / "flow_setup.rpt", timing / "setup.rpt")
        shutil.copy(CASES / "flow_hold.rpt", timing / "hold.rpt")
        shutil.copy(CASES / "flow_derate.rpt", timing / "derate.rpt")
    (root / "reports" / STAGE).mkdir(parents=True)
    (root / "logs" / STAGE).mkdir(parents=True)
    shutil.copy(CASES / "flow_route_drc.rpt", root / "reports" / STAGE / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", root / "logs" / STAGE / "5_2_route.log")
    shutil.copy(CASES / "flow_synth_stat.txt", root / "reports" / STAGE / "synth_stat.txt")
    return root


def test_bench_prints_every_figure(tmp_path, capsys):
    run = run_folder(tmp_path)
    (run / "timing" / "fast" / "hold.rpt").write_text(reversed_paths(CASES / "flow_hold.rpt", tmp_path / "x").read_text()
                                                      .replace("-0.026   slack", "-0.031   slack"))
    assert figures(run)["hold_slack_fast_ns"] == -0.031
    assert main([str(run)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "setup_slack_slow_ns = -0.137",
        "hold_slack_slow_ns = -0.026",
        "setup_slack_fast_ns = -0.137",
        "hold_slack_fast_ns = -0.031",
        "route_violations = 2",
        "derate_pct = 5",
        "logic_area_um2 = 53214.6",
    ]


def test_bench_fails_on_a_missing_corner(tmp_path, capsys):
    run = run_folder(tmp_path)
    (run / "timing" / "fast" / "setup.rpt").unlink()
    assert main([str(run)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "fast/setup.rpt is missing" in captured.err
