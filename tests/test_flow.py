import re

import pytest

from conftest import CASES
from easel import orfs

CORNERS = ("slow", "fast")


def read(name):
    return (CASES / name).read_text()


def swap_group_rows(text):
    """The same report with the two rows of every section in the other order."""
    swapped = re.sub(r"^(asynchronous.*)\n(clk.*)$", r"\2\n\1", text, flags=re.M)
    assert swapped != text
    return swapped


def test_route_violations_known_answer():
    assert orfs.route_violations(read("flow_route_two.log"), read("flow_route_two_drc.rpt")) == 2


def test_route_violations_clean_route():
    log = read("flow_route_two.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert orfs.route_violations(log, "") == 0


def test_route_violations_refuses_a_report_that_disagrees():
    log = read("flow_route_two.log").replace("Number of violations = 2.", "Number of violations = 0.")
    with pytest.raises(orfs.FlowReportError, match="not empty"):
        orfs.route_violations(log, read("flow_route_two_drc.rpt"))
    with pytest.raises(orfs.FlowReportError, match="counted 2 violations, but its DRC report lists 0"):
        orfs.route_violations(read("flow_route_two.log"), "")


def test_route_violations_refuses_an_unfinished_route():
    log = read("flow_route_two.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(orfs.FlowReportError, match="completed"):
        orfs.route_violations(log, read("flow_route_two_drc.rpt"))


def test_corner_slacks_known_answer():
    slacks = orfs.corner_slacks(read("flow_corners.rpt"), CORNERS)
    assert slacks == {("slow", "setup"): pytest.approx(0.4120), ("slow", "hold"): pytest.approx(0.5982),
                      ("fast", "setup"): pytest.approx(3.9448), ("fast", "hold"): pytest.approx(-0.2500)}


def test_corner_slacks_pick_the_worst_group_in_either_order():
    forward = orfs.corner_slacks(read("flow_corners.rpt"), CORNERS)
    backward = orfs.corner_slacks(swap_group_rows(read("flow_corners.rpt")), CORNERS)
    assert forward == backward
    assert backward[("slow", "setup")] == pytest.approx(0.4120)
    assert backward[("fast", "hold")] == pytest.approx(-0.2500)


def test_corner_slacks_refuse_a_missing_corner():
    text = read("flow_corners.rpt").replace("corner fast hold", "corner typical hold")
    with pytest.raises(orfs.FlowReportError, match="no hold slack at the fast corner"):
        orfs.corner_slacks(text, CORNERS)


def test_corner_slacks_refuse_a_garbled_slack():
    text = read("flow_corners.rpt").replace("0.5982", "INF")
    with pytest.raises(orfs.FlowReportError, match="can't be read: 'clk                                     INF'"):
        orfs.corner_slacks(text, CORNERS)


def test_corner_slacks_refuse_another_unit():
    text = read("flow_corners.rpt").replace("time unit ns", "time unit ps")
    with pytest.raises(orfs.FlowReportError, match="in ps, not ns"):
        orfs.corner_slacks(text, CORNERS)


def test_metrics_worst_slack_known_answer():
    assert orfs.metrics_worst_slack(read("flow_metrics.json")) == (pytest.approx(0.41203), pytest.approx(-0.250021))


def test_metrics_worst_slack_refuses_a_missing_metric():
    text = read("flow_metrics.json").replace("finish__timing__hold__ws", "finish__timing__hold__tns")
    with pytest.raises(orfs.FlowReportError, match="no number for finish__timing__hold__ws"):
        orfs.metrics_worst_slack(text)


def test_metrics_worst_slack_refuses_garbled_json():
    with pytest.raises(orfs.FlowReportError, match="can't be read"):
        orfs.metrics_worst_slack(read("flow_metrics.json")[:40])


def test_check_agreement_accepts_the_worst_corner():
    slacks = orfs.corner_slacks(read("flow_corners.rpt"), CORNERS)
    orfs.check_agreement(slacks, 0.41203, -0.250021)


def test_check_agreement_refuses_a_corner_report_that_disagrees():
    slacks = orfs.corner_slacks(read("flow_corners.rpt"), CORNERS)
    with pytest.raises(orfs.FlowReportError, match="worst setup slack of the corners, 0.4120 ns, disagrees"):
        orfs.check_agreement(slacks, 0.8240, -0.2500)
    with pytest.raises(orfs.FlowReportError, match="worst hold slack"):
        orfs.check_agreement(slacks, 0.4120, 0.2500)
