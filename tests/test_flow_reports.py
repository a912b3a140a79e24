import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_reports  # noqa: E402
from flow_reports import ReportError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def swap_corners(text):
    return (text.replace("Corner: slow", "Corner: other")
            .replace("Corner: fast", "Corner: slow")
            .replace("Corner: other", "Corner: fast"))


def test_slack_of_each_corner():
    worst = flow_reports.corner_slacks(case("flow_corner_slack.rpt"))
    assert worst == {("slow", "max"): 36.4997, ("slow", "min"): 0.1658,
                     ("fast", "max"): 39.0194, ("fast", "min"): 0.1172}


def test_setup_at_slow_and_hold_at_fast():
    assert flow_reports.worst_slacks(case("flow_corner_slack.rpt")) == (36.4997, 0.1172)


def test_setup_at_fast_and_hold_at_slow():
    text = swap_corners(case("flow_corner_slack.rpt"))
    assert flow_reports.worst_slacks(text) == (36.4997, 0.1172)
    worst = flow_reports.corner_slacks(text)
    assert worst[("fast", "max")] == 36.4997
    assert worst[("slow", "min")] == 0.1172


def test_negative_slack_is_kept():
    text = case("flow_corner_slack.rpt").replace(
        "0.1172   slack (MET)", "-0.1172   slack (VIOLATED)")
    assert flow_reports.worst_slacks(text) == (36.4997, -0.1172)


@pytest.mark.parametrize("edit", [
    ("36.4997   slack (MET)", "36.49x97   slack (MET)"),
    ("0.1172   slack (MET)", "-0.1172   slack (MET)"),
    ("0.1658   slack (MET)", "0.1658   slack (VIOLATED)"),
    ("Corner: fast", "Corner: nokit"),
    ("Path Type: max", "Path Type: unknown"),
])
def test_garbled_slack_report_fails(edit):
    with pytest.raises(ReportError):
        flow_reports.worst_slacks(case("flow_corner_slack.rpt").replace(*edit))


def test_corner_missing_fails():
    text = case("flow_corner_slack.rpt")
    slow_only = text[:text.index("Corner: fast")]
    slow_only = slow_only[:slow_only.rindex("Startpoint:")]
    with pytest.raises(ReportError, match="fast"):
        flow_reports.worst_slacks(slow_only)


@pytest.mark.parametrize("text", ["", "No paths found.\n"])
def test_empty_slack_report_fails(text):
    with pytest.raises(ReportError):
        flow_reports.worst_slacks(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        flow_reports.read_text(str(tmp_path / "6_corner_slack.rpt"))


def test_clean_route():
    assert flow_reports.route_violations(case("flow_route.log"), "", "", case("flow_drc.lyrdb")) == 0


def test_router_count_is_the_last():
    log = case("flow_route_stuck.log")
    assert flow_reports.router_violations(log) == 2
    assert flow_reports.router_report_violations(case("flow_route_drc.rpt")) == 2
    assert flow_reports.antenna_violations(log) == 1
    assert flow_reports.antenna_report_violations(case("flow_antennas.log")) == 1


def test_violations_add_up():
    drc = case("flow_drc.lyrdb").replace(" <items>\n", (
        " <items>\n  <item>\n   <tags/>\n   <category>'m3.2'</category>\n"
        "   <cell>rimcalamp_cal</cell>\n   <visited>false</visited>\n"
        "   <multiplicity>1</multiplicity>\n   <values>\n"
        "    <value>edge-pair: (83.11,38.245;83.41,38.245)/(83.41,38.27;83.11,38.27)</value>\n"
        "   </values>\n  </item>\n"))
    assert flow_reports.drc_violations(drc) == 1
    total = flow_reports.route_violations(case("flow_route_stuck.log"), case("flow_route_drc.rpt"),
                                          case("flow_antennas.log"), drc)
    assert total == 2 + 1 + 1


def test_router_report_disagreeing_with_log_fails():
    with pytest.raises(ReportError, match="listed"):
        flow_reports.route_violations(case("flow_route.log"), case("flow_route_drc.rpt"), "",
                                      case("flow_drc.lyrdb"))


def test_antenna_report_disagreeing_with_log_fails():
    with pytest.raises(ReportError, match="antenna"):
        flow_reports.route_violations(case("flow_route.log"), "", case("flow_antennas.log"),
                                      case("flow_drc.lyrdb"))


@pytest.mark.parametrize("edit", [
    ("Number of violations = 0.", "Number of violations = none."),
    ("Number of violations", "Number of problems"),
    ("[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0002] Found net violations."),
    ("[INFO ANT-0002]", "[INFO ANT-9999]"),
])
def test_garbled_route_log_fails(edit):
    with pytest.raises(ReportError):
        flow_reports.route_violations(case("flow_route.log").replace(*edit), "", "",
                                      case("flow_drc.lyrdb"))


def test_garbled_router_report_fails():
    with pytest.raises(ReportError):
        flow_reports.router_report_violations("Metal Spacing at (83.11, 38.245)\n")


def test_garbled_antenna_report_fails():
    with pytest.raises(ReportError):
        flow_reports.antenna_report_violations(case("flow_antennas.log").replace("Net: clk", "clk"))


def drc_without_rules():
    text = case("flow_drc.lyrdb")
    return text[:text.index("  <category>")] + text[text.index(" </categories>"):]


@pytest.mark.parametrize("text", [
    case("flow_drc.lyrdb").replace("</report-database>", ""),
    case("flow_drc.lyrdb").replace(" <items>\n </items>\n", ""),
    drc_without_rules(),
])
def test_garbled_drc_database_fails(text):
    with pytest.raises(ReportError):
        flow_reports.drc_violations(text)


def test_cell_count_without_fill_and_taps():
    assert flow_reports.cell_count(case("flow_report.log")) == 955 - 634 - 77


@pytest.mark.parametrize("edit", [("Cell type report:", "Cells:"), ("  Total", "  Sum")])
def test_cell_table_missing_fails(edit):
    with pytest.raises(ReportError):
        flow_reports.cell_count(case("flow_report.log").replace(*edit))
