import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow/flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# routing drc

def test_clean_route_counts_zero():
    assert flow.route_drc_count(CASES / "drc_clean.rpt", CASES / "route_clean.json") == 0


def test_violations_are_counted():
    assert flow.route_drc_count(CASES / "drc_three.rpt", CASES / "route_three.json") == 3


def test_report_and_metric_must_agree():
    with pytest.raises(flow.FlowError, match="lists 3"):
        flow.route_drc_count(CASES / "drc_three.rpt", CASES / "route_clean.json")
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_drc_count(CASES / "drc_clean.rpt", CASES / "route_three.json")


def test_missing_report_fails():
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_drc_count(CASES / "absent.rpt", CASES / "route_clean.json")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_drc_count(CASES / "drc_clean.rpt", CASES / "absent.json")


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.route_drc_count(CASES / "drc_garbled.rpt", CASES / "route_three.json")


def test_metric_without_count_fails():
    with pytest.raises(flow.FlowError, match="no routing drc count"):
        flow.route_drc_count(CASES / "drc_clean.rpt", CASES / "route_no_count.json")
    with pytest.raises(flow.FlowError, match="no routing drc count"):
        flow.route_drc_count(CASES / "drc_clean.rpt", CASES / "drc_three.rpt")


# corner logs

def corner(name):
    path = CASES / name
    return flow.corner_figures(path.read_text(), path)


def test_corner_log_gives_its_figures():
    figures = corner("corner_slow.txt")
    assert figures["setup"] == pytest.approx(1.6875, abs=1e-4)
    assert figures["hold"] == pytest.approx(0.3741, abs=1e-4)
    assert figures["antennas"] == 0


def test_corner_with_violations():
    figures = corner("corner_antennas.txt")
    assert figures["setup"] == pytest.approx(-0.25)
    assert figures["antennas"] == 2


@pytest.mark.parametrize("name, message", [
    ("corner_unconstrained.txt", "nothing was timed"),
    ("corner_no_hold.txt", "0 lines of hold_slack_ns"),
    ("corner_garbled.txt", "hold_slack_ns is nan"),
    ("corner_loose_driver.txt", "no parasitics on output26/X"),
    ("corner_antenna_differs.txt", "antenna checker"),
    ("drc_three.rpt", "no parasitic annotation report"),
])
def test_bad_corner_log_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        corner(name)


# summary

def test_worst_corner_and_check_in_both_orders():
    slow = {"setup": 1.5, "hold": 0.4, "antennas": 1}
    fast = {"setup": 2.0, "hold": 0.1, "antennas": 0}
    assert flow.summary({"slow": slow, "fast": fast}, 2) == (0.1, 3)
    assert flow.summary({"fast": fast, "slow": slow}, 2) == (0.1, 3)
    slow_setup = {"setup": -0.3, "hold": 0.4, "antennas": 0}
    fast_hold = {"setup": 2.0, "hold": 0.1, "antennas": 4}
    assert flow.summary({"slow": slow_setup, "fast": fast_hold}, 0) == (-0.3, 4)
    assert flow.summary({"fast": fast_hold, "slow": slow_setup}, 0) == (-0.3, 4)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.summary({}, 0)
