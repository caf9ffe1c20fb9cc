"""Known-answer tests of the flow bench's report parsers (benches/flow.py)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# ---- detailed-route violations ----

def test_clean_route_reads_zero():
    assert flow.route_violations(case("flow_route_clean.rpt"), case("flow_route.log")) == 0


def test_violations_left_are_counted():
    assert flow.route_violations(case("flow_route_left.rpt"), case("flow_route_left.log")) == 2


def test_report_and_log_must_agree():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_clean.rpt"), case("flow_route_left.log"))
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_left.rpt"), case("flow_route.log"))


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_garbled.rpt"), case("flow_route.log"))


def test_route_log_without_count_fails():
    # a router that stopped before its first iteration leaves an empty report
    with pytest.raises(flow.FlowError):
        flow.route_violations("", "[INFO DRT-0195] Start 0th optimization iteration.\n")


# ---- slack at one corner ----

def test_known_corner_slack():
    slack = flow.corner_slack(case("flow_sta_fast.log"))
    assert slack["setup_slack_ns"] == pytest.approx(6.5085, abs=1e-6)
    assert slack["hold_slack_ns"] == pytest.approx(0.0309, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    slack = flow.corner_slack(case("flow_sta_violated.log"))
    assert slack["setup_slack_ns"] == pytest.approx(-1.25, abs=1e-6)
    assert slack["hold_slack_ns"] == pytest.approx(-0.042, abs=1e-6)


@pytest.mark.parametrize("name", ["flow_sta_unclocked.log", "flow_sta_unconstrained.log",
                                  "flow_sta_cut.log", "flow_route.log"])
def test_unusable_sta_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case(name))


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read(CASES / "flow_sta_missing.log")
    assert flow.read(CASES / "flow_route_clean.rpt") == ""


def test_empty_sta_log_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack("")
