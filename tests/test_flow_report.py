import shutil
from pathlib import Path

import pytest

from measure.flow_report import (core_area, corner_slacks, derate_lines, derate_pct, flow_figures, read_text,
                                 route_violations, worst_over_corners)

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_worst_setup_from_the_first_corner_and_hold_from_the_second():
    corners = corner_slacks(text("flow_corners.rpt"), "flow_corners.rpt")
    assert corners == {"slow": {"setup": 364.97, "hold": 50.61}, "fast": {"setup": 702.82, "hold": 23.42}}
    assert worst_over_corners(corners) == (364.97, 23.42)


def test_worst_setup_from_the_second_corner_and_hold_from_the_first():
    corners = corner_slacks(text("flow_corners_no_derate.rpt"), "flow_corners_no_derate.rpt")
    assert list(corners) == ["fast", "slow"]
    assert worst_over_corners(corners) == (398.00, 28.70)


def test_derate_of_the_timer():
    lines = derate_lines(text("flow_corners.rpt"), "flow_corners.rpt")
    assert derate_pct(lines, "flow_corners.rpt") == pytest.approx(5.0)


def test_no_derate_reads_zero():
    lines = derate_lines(text("flow_corners_no_derate.rpt"), "flow_corners_no_derate.rpt")
    assert lines == []
    assert derate_pct(lines, "flow_corners_no_derate.rpt") == 0


def test_least_derate_of_partial_lines():
    lines = [
        "set_timing_derate -early 0.9500",
        "set_timing_derate -late 1.0500",
        "set_timing_derate -net_delay -clock -rise -late 1.0200",
        "set_timing_derate -cell_check -late 1.0000",
        "set_timing_derate -cell_delay -late 1.0000 [get_cells {clkbuf_0_fb}]",
    ]
    assert derate_pct(lines, "text") == pytest.approx(2.0)


def test_late_derate_alone_reads_zero():
    assert derate_pct(["set_timing_derate -late 1.0500"], "text") == 0


def test_unknown_derate_flag():
    with pytest.raises(ValueError, match=r"'-dynamic' .* is neither a flag nor a factor"):
        derate_pct(["set_timing_derate -dynamic -late 1.0500"], "text")


def test_garbled_slack():
    with pytest.raises(ValueError, match=r"corner slow: line 14 is not a path group's row"):
        corner_slacks(text("flow_corners_garbled.rpt"), "flow_corners_garbled.rpt")


def test_report_cut_short():
    cut = text("flow_corners.rpt").replace("==== end", "")
    with pytest.raises(ValueError, match=r"no 'end' section"):
        corner_slacks(cut, "text")


def test_corner_without_paths_is_not_counted():
    report = text("flow_corners_no_derate.rpt")
    start = report.index("==== corner slow") + len("==== corner slow\n")
    report = report[:start] + report[report.index("==== all corners"):]
    report = report.replace("worst slack max 398.00", "worst slack max 718.39")
    assert list(corner_slacks(report, "text")) == ["fast"]


def test_worst_of_the_corners_against_the_timer():
    report = text("flow_corners.rpt").replace("worst slack min 23.42", "worst slack min 20.00")
    with pytest.raises(ValueError, match=r"worst hold slack 23.42 ps of the corners against 20.00 ps"):
        corner_slacks(report, "text")


def test_clean_route():
    assert route_violations("", text("flow_route.log"), "text") == 0


def test_route_violations_listed():
    assert route_violations(text("flow_route_drc.rpt"), text("flow_route_violations.log"), "text") == 3


def test_route_report_against_log():
    with pytest.raises(ValueError, match=r"log ends at 0 violations, its report lists 3"):
        route_violations(text("flow_route_drc.rpt"), text("flow_route.log"), "text")


def test_route_not_completed():
    log = text("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(ValueError, match=r"does not say that detailed routing completed"):
        route_violations("", log, "text")


def test_core_area():
    assert core_area(text("flow_report.json"), "flow_report.json") == pytest.approx(425.503)


def test_core_area_missing():
    with pytest.raises(ValueError, match=r"no finish__design__core__area"):
        core_area('{"finish__design__die__area": 616.032}', "text")


def test_missing_report(tmp_path):
    with pytest.raises(ValueError, match=r"corner slack: missing report"):
        read_text(tmp_path / "6_corners.rpt", "corner slack")


def test_figures_of_a_run(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / "flow_corners.rpt", reports / "6_corners.rpt")
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    figures = flow_figures(reports, logs)
    assert figures["setup_slack_ps"] == 364.97
    assert figures["hold_slack_ps"] == 23.42
    assert figures["corners_timed"] == 2
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["drc_violations"] == 0
    assert figures["core_area_um2"] == pytest.approx(425.503)

    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(ValueError, match=r"detailed route: missing report"):
        flow_figures(reports, logs)
