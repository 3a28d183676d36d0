"""Flow bench report parsing"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

REPORT = """OpenROAD
setup_slack_slow = 15.0649
hold_slack_slow = 0.8407
setup_slack_fast = 15.4898
hold_slack_fast = 0.2354
[INFO ANT-0002] Found 0 net violations.
antenna_violations = 0
"""


def test_report_parsed_and_worst_taken():
    figures = flow.parse_report(REPORT)
    assert figures["setup_slack_fast"] == pytest.approx(15.4898)
    assert flow.worst_slack(figures) == pytest.approx(0.2354)


@pytest.mark.parametrize("setup, hold, worst", [(-0.3, 0.5, -0.3), (0.5, -0.3, -0.3), (2.0, 1.0, 1.0),
                                                (1.0, 2.0, 1.0)])
def test_worst_slack_in_both_orders(setup, hold, worst):
    figures = {"setup_slack_slow": setup, "hold_slack_slow": hold, "setup_slack_fast": 5.0,
               "hold_slack_fast": 5.0}
    assert flow.worst_slack(figures) == worst
    swapped = {"setup_slack_slow": 5.0, "hold_slack_slow": 5.0, "setup_slack_fast": hold,
               "hold_slack_fast": setup}
    assert flow.worst_slack(swapped) == worst


@pytest.mark.parametrize("text", ["", REPORT.replace("hold_slack_fast = 0.2354\n", ""),
                                  REPORT.replace("0.8407", "abc"), REPORT + "setup_slack_slow = 1.0\n",
                                  REPORT.replace("15.4898", "inf"), REPORT.replace("antenna_violations = 0",
                                                                                   "antenna_violations = 1.5")])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_report(text)


def test_route_violations_counted():
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal2.a\n  srcs: net3\n"
    assert flow.count_route_violations(report, {"detailedroute__route__drc_errors": 2}) == 2
    assert flow.count_route_violations("", {"detailedroute__route__drc_errors": 0}) == 0


def test_route_report_disagreeing_or_missing_metric_fails():
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.count_route_violations("", {"detailedroute__route__drc_errors": 3})
    with pytest.raises(flow.FlowError, match="no detailedroute"):
        flow.count_route_violations("", {})


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_file(tmp_path / "report.log")
    (tmp_path / "6_report.json").write_text("{not json")
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.read_json(tmp_path / "6_report.json")
