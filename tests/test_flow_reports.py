"""Flow report tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nuklo import flow_reports
from nuklo.flow_reports import FlowReports, ReportError

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).resolve().parent / "fixtures"
BASE = Path("sky130hd") / "nuklo_trim_sar" / "base"


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "orfs"
    shutil.copytree(FIXTURES / "trim_flow", folder)
    return folder


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count
    path.write_text(text.replace(old, new, count))


def test_known_reports(work):
    figures = flow_reports.flow_figures(FlowReports.in_work_folder(work))
    assert figures == {
        "violations": 0,
        "setup_slack_slow_ns": 76.5482,
        "hold_slack_slow_ns": 1.0406,
        "setup_slack_fast_ns": 78.7422,
        "hold_slack_fast_ns": 0.1752,
    }


def test_routing_violations_counted():
    # Detailed routing stopped after its first iteration leaves 25 violations
    log = (FIXTURES / "trim_flow_drc" / "5_2_route.log").read_text()
    report = (FIXTURES / "trim_flow_drc" / "5_route_drc.rpt").read_text()
    assert flow_reports.route_drc_violations(log, report) == 25


def test_routing_log_and_report_must_agree():
    log = (FIXTURES / "trim_flow_drc" / "5_2_route.log").read_text()
    report = (FIXTURES / "trim_flow_drc" / "5_route_drc.rpt").read_text()
    shortened = report[:report.rindex("violation type:")]
    with pytest.raises(ReportError, match="the report lists 24"):
        flow_reports.route_drc_violations(log, shortened)


def test_violations_add_up(work):
    logs = work / "logs" / BASE
    reports = work / "reports" / BASE
    edit(reports / "6_finish.rpt", "max slew violation count 0", "max slew violation count 3")
    edit(reports / "6_finish.rpt", "max cap violation count 0", "max cap violation count 1")
    text = (logs / "5_2_route.log").read_text()
    last = text.rindex("[INFO ANT-0002] Found 0 net violations.")
    (logs / "5_2_route.log").write_text(text[:last] + text[last:].replace("Found 0 net", "Found 2 net", 1))
    (reports / "drt_antennas.log").write_text("net _041_ violates the met1 ratio\n")
    figures = flow_reports.flow_figures(FlowReports.in_work_folder(work))
    assert figures["violations"] == 6


def test_antenna_log_and_report_must_agree(work):
    (work / "reports" / BASE / "drt_antennas.log").write_text("net _041_ violates the met1 ratio\n")
    with pytest.raises(ReportError, match="antenna"):
        flow_reports.flow_figures(FlowReports.in_work_folder(work))


@pytest.mark.parametrize("relative", [
    Path("logs") / BASE / "5_2_route.log",
    Path("reports") / BASE / "5_route_drc.rpt",
    Path("reports") / BASE / "6_finish.rpt",
    Path("timing_fast.log"),
])
def test_missing_report_fails(work, relative):
    (work / relative).unlink()
    with pytest.raises(ReportError, match="file not found"):
        flow_reports.flow_figures(FlowReports.in_work_folder(work))


def test_missing_section_fails(work):
    edit(work / "reports" / BASE / "6_finish.rpt", "finish max_cap_violation_count", "finish something_else")
    with pytest.raises(ReportError, match="no section 'finish max_cap_violation_count'"):
        flow_reports.flow_figures(FlowReports.in_work_folder(work))


def test_unfinished_routing_fails(work):
    edit(work / "logs" / BASE / "5_2_route.log", "[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(ReportError, match="did not complete"):
        flow_reports.flow_figures(FlowReports.in_work_folder(work))


@pytest.mark.parametrize("relative, old, new", [
    ("timing_slow.log", "worst slack max 76.5482", "worst slack max 76.5x82"),
    ("timing_fast.log", "worst slack min 0.1752", "worst slack min INF"),
    (Path("reports") / BASE / "6_finish.rpt", "max fanout violation count 0", "max fanout violation count none"),
    (Path("logs") / BASE / "5_2_route.log", "Number of violations = 0.", "Number of violations = O."),
])
def test_garbled_line_fails(work, relative, old, new):
    edit(work / relative, old, new)
    with pytest.raises(ReportError, match="unparsed line"):
        flow_reports.flow_figures(FlowReports.in_work_folder(work))


def test_missing_slack_fails(work):
    edit(work / "timing_slow.log", "worst slack min 1.0406", "")
    with pytest.raises(ReportError, match="0 lines begin with 'worst slack min'"):
        flow_reports.flow_figures(FlowReports.in_work_folder(work))


def test_unannotated_drivers_fail(work):
    edit(work / "timing_fast.log", "Found 0 unannotated drivers.", "Found 4 unannotated drivers.")
    with pytest.raises(ReportError, match="without parasitics"):
        flow_reports.flow_figures(FlowReports.in_work_folder(work))


def test_corners_must_not_be_swapped(work):
    slow = (work / "timing_slow.log").read_text()
    fast = (work / "timing_fast.log").read_text()
    (work / "timing_slow.log").write_text(fast)
    (work / "timing_fast.log").write_text(slow)
    with pytest.raises(ReportError, match="timed corner fast, expected slow"):
        flow_reports.flow_figures(FlowReports.in_work_folder(work))


def test_openroad_error_fails(work):
    edit(work / "timing_fast.log", "corner fast", "corner fast\n[ERROR STA-0164] cannot read spef")
    with pytest.raises(ReportError, match="reported an error"):
        flow_reports.flow_figures(FlowReports.in_work_folder(work))


def run_main(work):
    result = subprocess.run([sys.executable, "-m", "nuklo.flow_reports", str(work)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_command_prints_figures(work):
    result = run_main(work)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-5:] == [
        "violations = 0",
        "setup_slack_slow_ns = 76.5482",
        "hold_slack_slow_ns = 1.0406",
        "setup_slack_fast_ns = 78.7422",
        "hold_slack_fast_ns = 0.1752",
    ]


def test_command_fails_without_reports(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert " = " not in result.stdout
