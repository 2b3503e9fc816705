import importlib.util
import shutil
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).parent.parent / "flow/run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, finish, route):
    reports = tmp_path / "reports" / flow.STAGE_DIRS
    logs = tmp_path / "logs" / flow.STAGE_DIRS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / finish, reports / "6_finish.rpt")
    shutil.copy(CASES / route, logs / "5_2_route.log")
    return tmp_path


# KNOWN ANSWER
def test_figures_known_answer():
    found = flow.figures(CASES / "flow_finish.rpt", CASES / "flow_route.log")
    assert found["setup_slack_ns"] == pytest.approx(-3.41)
    assert found["hold_slack_ns"] == pytest.approx(0.07)
    assert found["violations"] == 3


def test_corner_of_each_path():
    paths = flow.path_slacks(flow.section(read("flow_finish.rpt"), "report_checks -path_delay min"))
    assert paths == [("fast", pytest.approx(0.07)), ("slow", pytest.approx(0.15))]


def test_main_prints_figures(tmp_path, capsys):
    work = work_folder(tmp_path, "flow_finish.rpt", "flow_route.log")
    assert flow.main(["--reports-only", "--work", str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -3.410",
        "hold_slack_ns = 0.070",
        "violations = 3",
    ]


# WORST IN BOTH ORDERS
def test_worst_in_both_orders():
    for name in ("flow_finish.rpt", "flow_finish_swapped.rpt"):
        text = read(name)
        assert flow.worst_slack(text, "max") == pytest.approx(-3.41)
        assert flow.worst_slack(text, "min") == pytest.approx(0.07)


def test_last_route_count_wins():
    assert flow.route_violations(read("flow_route.log")) == 3


# GARBLED AND MISSING INPUT
def test_garbled_slack_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(read("flow_finish_garbled.rpt"), "min")


def test_slack_against_its_verdict_fails():
    text = read("flow_finish.rpt").replace("-3.41   slack (VIOLATED)", "-3.41   slack (MET)")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "max")


def test_single_corner_report_fails():
    text = read("flow_finish.rpt").replace("Corner: fast\n", "")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "max")


def test_report_without_removal_fails():
    text = read("flow_finish.rpt").replace(
        "(removal check against rising-edge clock clk_bit)", "(rising edge-triggered flip-flop clocked by clk_bit)"
    )
    flow.require_reset_checks(read("flow_finish.rpt"))
    with pytest.raises(flow.ReportError):
        flow.require_reset_checks(text)


def test_missing_section_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(read("flow_finish_no_hold.rpt"), "min")


def test_unfinished_route_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations(read("flow_route_cut.log"))
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_main_fails_on_missing_or_garbled_reports(tmp_path, capsys):
    assert flow.main(["--reports-only", "--work", str(tmp_path / "nothing")]) == 1
    work = work_folder(tmp_path, "flow_finish_garbled.rpt", "flow_route.log")
    assert flow.main(["--reports-only", "--work", str(work)]) == 1
    assert capsys.readouterr().out == ""
