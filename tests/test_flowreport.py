import shutil
from pathlib import Path

import pytest

from allstow.flowreport import ReportError, corner_slack, figures, main, route_violations, stock_worst_setup

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path):
    reports = tmp_path / "reports/ihp-sg13g2/allstow_ctrl/base"
    logs = tmp_path / "logs/ihp-sg13g2/allstow_ctrl/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    return reports, logs


def test_worst_of_both_corners(tmp_path):
    run_folder(tmp_path)
    values, slack = figures(tmp_path)
    assert values == {"setup_slack_ns": -0.25, "hold_slack_ns": 0.0494, "route_violations": 2}
    assert slack["fast"] == (0.6275, 0.0494)


def test_printed_figures(tmp_path, capsys):
    run_folder(tmp_path)
    assert main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.2500" in lines
    assert "hold_slack_ns = 0.0494" in lines
    assert "route_violations = 2" in lines


def test_a_missing_corner_fails():
    with pytest.raises(ReportError, match="fast"):
        corner_slack("slow setup 0.1 hold 0.2\n")


@pytest.mark.parametrize("line", ["slow setup 0.1 hold\n", "slow setup 0.1 hold nan\n", "slow setup 1e+30 hold 0.1\n"])
def test_a_garbled_or_untimed_corner_fails(line):
    with pytest.raises(ReportError):
        corner_slack(line + "fast setup 0.1 hold 0.1\n")


def test_finish_report_without_its_section_fails():
    text = (CASES / "flow_finish.rpt").read_text().replace("report_worst_slack", "report_other")
    with pytest.raises(ReportError, match="no report_worst_slack"):
        stock_worst_setup(text)


def test_corner_report_that_disagrees_with_the_finish_report_fails(tmp_path):
    reports, _ = run_folder(tmp_path)
    (reports / "6_corner_slack.rpt").write_text("slow setup 0.2500 hold 0.0879\nfast setup 0.6275 hold 0.0494\n")
    with pytest.raises(ReportError, match="differs"):
        figures(tmp_path)


def test_router_that_did_not_finish_fails():
    log = (CASES / "flow_route.log").read_text().replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError, match="no end"):
        route_violations(log, (CASES / "flow_route_drc.rpt").read_text())


def test_drc_report_that_lists_fewer_violations_fails():
    with pytest.raises(ReportError, match="lists 0"):
        route_violations((CASES / "flow_route.log").read_text(), "")


def test_missing_report_exits_non_zero(tmp_path, capsys):
    reports, _ = run_folder(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    assert main([str(tmp_path)]) == 1
    assert "6_corner_slack.rpt" in capsys.readouterr().err
