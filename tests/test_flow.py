from pathlib import Path

import pytest

from flow import (ReportError, count_cells, parse_antenna, parse_route_violations, parse_sta,
                  read_report)

CASES = Path(__file__).parent / "cases" / "flow"
STA = (CASES / "sta_slow.log").read_text()


def test_sta_figures_and_limit_violators():
    figures = parse_sta(STA)
    assert figures["setup_slack"] == pytest.approx(-0.312)
    assert figures["hold_slack"] == pytest.approx(0.184)
    assert figures["arm_hold"] == pytest.approx(1.902)
    assert figures["area"] == pytest.approx(7311.4)
    assert figures["limit_violations"] == 2


def test_sta_without_end_marker_fails():
    with pytest.raises(ReportError, match="ends early"):
        parse_sta(STA.replace("report end\n", ""))


def test_sta_missing_figure_fails():
    with pytest.raises(ReportError, match="capture_b_hold"):
        parse_sta(STA.replace("figure capture_b_hold 0.8310\n", ""))


def test_sta_path_not_found_fails():
    with pytest.raises(ReportError, match="not a number"):
        parse_sta(STA.replace("figure arm_setup 0.1500", "figure arm_setup none"))


def test_sta_untimed_slack_fails():
    with pytest.raises(ReportError, match="no timed path"):
        parse_sta(STA.replace("figure hold_slack 0.1840", "figure hold_slack 1e+30"))


def test_sta_worst_slack_must_cover_capture_paths():
    with pytest.raises(ReportError, match="constrained paths"):
        parse_sta(STA.replace("figure setup_slack -0.3120", "figure setup_slack 0.1000"))


def test_sta_unread_limits_line_fails():
    text = STA.replace("report limits end", "Warning: no Liberty max_transition\nreport limits end")
    with pytest.raises(ReportError, match="unread line"):
        parse_sta(text)


def test_sta_twice_printed_figure_fails():
    with pytest.raises(ReportError, match="twice"):
        parse_sta(STA.replace("figure area 7311.4", "figure area 7311.4\nfigure area 7000.0"))


def test_route_violations_take_the_last_count():
    assert parse_route_violations((CASES / "route.log").read_text()) == 2


def test_unfinished_route_fails():
    text = (CASES / "route.log").read_text().replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError, match="did not complete"):
        parse_route_violations(text)


def test_route_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        parse_route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_counts():
    assert parse_antenna((CASES / "antenna.log").read_text()) == (1, 2)


def test_antenna_without_check_fails():
    with pytest.raises(ReportError, match="antenna"):
        parse_antenna("extracted slow corner\n")


def test_cells_and_flops_of_routed_netlist():
    # Two flip-flops, one latch and one clock buffer
    assert count_cells((CASES / "routed.v").read_text()) == (4, 2)


def test_netlist_without_module_fails():
    with pytest.raises(ReportError, match="no ramtof_ctrl module"):
        count_cells("module nokit_top (A);\nendmodule\n")


def test_missing_or_empty_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing or empty"):
        read_report(tmp_path / "5_2_route.log")
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(ReportError, match="missing or empty"):
        read_report(tmp_path / "empty.log")
