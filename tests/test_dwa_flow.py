"""Flow bench report tests"""

from pathlib import Path

import pytest

from homad import dwa_flow
from homad.dwa_flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_route_clean_takes_the_last_pass():
    print("reading a clean route log")
    assert dwa_flow.route_violations(text("route_clean.log"), text("route_clean.rpt")) == 0


def test_route_dirty_counts_the_report():
    print("reading a route log with two violations left")
    assert dwa_flow.route_violations(text("route_dirty.log"), text("route_dirty.rpt")) == 2


def test_route_report_that_disagrees_fails():
    print("reading a DRC report that lists fewer violations than the log")
    with pytest.raises(FlowError):
        dwa_flow.route_violations(text("route_dirty.log"), text("route_clean.rpt"))


def test_route_log_without_count_fails():
    print("reading a route log cut before its first pass")
    with pytest.raises(FlowError):
        dwa_flow.route_violations("[INFO DRT-0165] Start pin access.\n", "")


def test_timing_parses_each_end():
    print("reading the slow corner's path ends")
    ends = dwa_flow.parse_timing(text("timing_slow.log"), "slow")
    assert len(ends["max"]) == 4 and len(ends["min"]) == 2
    assert ends["max"][1] == ("sel[0]$_DLATCH_N_/D", 0.0, True)


def test_worst_leaves_out_borrowing_latches():
    print("picking the worst setup and hold at one corner")
    ends = dwa_flow.parse_timing(text("timing_fast.log"), "fast")
    assert dwa_flow.worst(ends, "max") == pytest.approx(0.41)
    assert dwa_flow.worst(ends, "min") == pytest.approx(0.275)


def test_worst_keeps_a_latch_past_its_limit():
    print("keeping a latch that borrows more than it may")
    ends = {"max": [("a/D", 0.3, False), ("b/D", -0.2, True)], "min": [("a/D", 0.1, False)]}
    assert dwa_flow.worst(ends, "max") == pytest.approx(-0.2)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners_in_either_order(order):
    print("picking the worst over the corners in the order", order)
    corners = [dwa_flow.parse_timing(text(f"timing_{corner}.log"), corner) for corner in order]
    assert dwa_flow.worst_of(corners, "max") == pytest.approx(-0.125)
    assert dwa_flow.worst_of(corners, "min") == pytest.approx(0.275)


def test_worst_within_a_corner_in_either_order():
    print("picking the worst of unequal ends listed both ways")
    ends = [("a/D", 0.7, False), ("b/D", 0.2, False)]
    for listed in (ends, ends[::-1]):
        assert dwa_flow.worst({"max": listed, "min": listed}, "max") == pytest.approx(0.2)


def test_unfinished_timing_fails():
    print("reading a timing log cut short")
    with pytest.raises(FlowError):
        dwa_flow.parse_timing(text("timing_cut.log"), "fast")


def test_garbled_slack_fails():
    print("reading a slack that is not a number")
    with pytest.raises(FlowError):
        dwa_flow.parse_timing(text("timing_garbled.log"), "slow")


def test_timing_of_the_wrong_corner_fails():
    print("reading the fast corner's log as the slow one")
    with pytest.raises(FlowError):
        dwa_flow.parse_timing(text("timing_fast.log"), "slow")


def test_missing_report_fails(tmp_path):
    print("reading a report that the flow did not write")
    with pytest.raises(FlowError):
        dwa_flow.read(tmp_path / "5_route_drc.rpt")


def test_missing_results_fail(tmp_path):
    print("reading the results of a flow that never ran")
    with pytest.raises(FlowError):
        dwa_flow.figures(tmp_path)


def test_failed_command_fails(tmp_path):
    print("running a flow script that exits with an error")
    with pytest.raises(FlowError):
        dwa_flow.run(["false"], tmp_path / "flow.log")
