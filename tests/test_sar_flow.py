import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("sar_flow", ROOT / "benches" / "sar_flow.py")
sar_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sar_flow)
FlowError = sar_flow.FlowError


def case(name):
    return (CASES / name).read_text()


def finish(name):
    return sar_flow.figures(case("sar_route_clean_log.txt"), "", case(name))


# known reports

def test_clean_run():
    assert finish("sar_finish_good.rpt") == {
        "route_violations": 0, "setup_slack_ns": 91.03, "hold_slack_ns": 0.09}


def test_slacks_by_corner():
    text = case("sar_finish_good.rpt")
    assert sar_flow.path_slacks(text, "report_checks -path_delay min") == {"slow": 0.35, "fast": 0.09}
    assert sar_flow.path_slacks(text, "report_checks -path_delay max") == {"fast": 94.10, "slow": 91.03}


def test_worst_in_both_orders():
    assert finish("sar_finish_swapped.rpt") == finish("sar_finish_good.rpt")


def test_negative_slacks():
    figures = finish("sar_finish_violated.rpt")
    assert figures["setup_slack_ns"] == -1.50
    assert figures["hold_slack_ns"] == -0.21


def test_route_violations_counted():
    assert sar_flow.route_violations(case("sar_route_dirty_log.txt"), case("sar_route_dirty.rpt")) == 2


# garbled and missing reports

@pytest.mark.parametrize("name", [
    "sar_finish_garbled.rpt",
    "sar_finish_wrong_verdict.rpt",
    "sar_finish_no_corner.rpt",
    "sar_finish_no_hold.rpt",
    "sar_finish_typical.rpt",
    "sar_finish_truncated.rpt",
])
def test_bad_finish_report_fails(name):
    with pytest.raises(FlowError):
        finish(name)


def test_empty_finish_report_fails():
    with pytest.raises(FlowError):
        sar_flow.figures(case("sar_route_clean_log.txt"), "", "")


@pytest.mark.parametrize("log, drc", [
    ("sar_route_unfinished_log.txt", None),
    ("sar_route_dirty_log.txt", None),
    ("sar_route_clean_log.txt", "sar_route_dirty.rpt"),
    ("sar_route_dirty_log.txt", "sar_route_garbled.rpt"),
])
def test_bad_route_report_fails(log, drc):
    with pytest.raises(FlowError):
        sar_flow.route_violations(case(log), case(drc) if drc else "")


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        sar_flow.read_reports(tmp_path)


def test_unparsable_count_fails():
    log = "[INFO DRT-0199]   Number of violations = many.\n[INFO DRT-0198] Complete detail routing.\n"
    with pytest.raises(FlowError):
        sar_flow.route_violations(log, "")


def test_flow_without_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        sar_flow.run_flow(tmp_path / "work")
