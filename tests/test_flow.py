"""Flow bench report reading."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

TIMING_LOG = """Startpoint: _27_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: phi2 (output port clocked by clk)
Path Group: clk
Path Type: max

               1.9850   slack (MET)

worst slack max 1.9850
worst slack min 0.2174
"""

ROUTING_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

ROUTING_REPORT = """violation type: Short
	srcs: net:_012_ net:clknet_0_clk
	congestion information: 
	bbox = ( 31.2, 40.8 ) - ( 31.5, 41.1 ) on Layer Metal2
violation type: Metal3.MinStp
	srcs: net:phi1
	bbox = ( 50.4, 22.1 ) - ( 50.6, 22.3 ) on Layer Metal3
"""


def test_slacks_read_in_order():
    print("setup from -max first, hold from -min second")
    assert flow.worst_slacks(TIMING_LOG) == (1.985, 0.2174)


def test_negative_slack_keeps_its_sign():
    text = TIMING_LOG.replace("worst slack min 0.2174", "worst slack min -0.0312")
    assert flow.worst_slacks(text) == (1.985, -0.0312)


def test_slacks_read_by_kind_not_by_place():
    swapped = "worst slack min 0.2174\nworst slack max 1.9850\n"
    assert flow.worst_slacks(swapped) == (1.985, 0.2174)


def test_repeated_slack_fails():
    with pytest.raises(FlowError):
        flow.worst_slacks(TIMING_LOG + "worst slack max 0.5\n")


def test_missing_slack_fails():
    with pytest.raises(FlowError):
        flow.worst_slacks(TIMING_LOG.replace("worst slack min 0.2174\n", ""))
    with pytest.raises(FlowError):
        flow.worst_slacks("")


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        flow.worst_slacks(TIMING_LOG.replace("0.2174", "0.21.74"))


def test_unconstrained_design_fails():
    print("an infinite slack means that nothing was timed")
    with pytest.raises(FlowError):
        flow.worst_slacks(TIMING_LOG.replace("1.9850\n", "INF\n").replace("0.2174", "INF"))


def test_worst_corner_in_both_orders():
    assert flow.worst({"slow": -0.12, "fast": 0.4}) == (-0.12, "slow")
    assert flow.worst({"slow": 0.4, "fast": -0.12}) == (-0.12, "fast")
    assert flow.worst({"slow": 0.31, "fast": 0.05}) == (0.05, "fast")
    assert flow.worst({"fast": 0.05, "slow": 0.31}) == (0.05, "fast")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst({})


def test_routing_violations_counted():
    assert flow.routing_violations(ROUTING_REPORT) == 2


def test_clean_routing_report():
    assert flow.routing_violations("") == 0
    assert flow.routing_violations("\n") == 0


def test_garbled_routing_report_fails():
    with pytest.raises(FlowError):
        flow.routing_violations(ROUTING_REPORT.replace("violation type:", "violation:"))
    with pytest.raises(FlowError):
        flow.routing_violations("Number of violations = 3\n")


def test_last_logged_count_is_read():
    assert flow.logged_violations(ROUTING_LOG) == 0
    assert flow.logged_violations(ROUTING_LOG.replace("= 0.", "= 7.")) == 7


def test_unfinished_routing_log_fails():
    with pytest.raises(FlowError):
        flow.logged_violations(ROUTING_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(FlowError):
        flow.logged_violations("")


def test_timing_errors_found():
    text = TIMING_LOG + "Error: clockgen.sdc, 4 cannot open file.\n"
    assert len(flow.timing_errors(text)) == 1
    assert flow.timing_errors(TIMING_LOG) == []


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read(str(tmp_path / "5_route_drc.rpt"))
