"""Parsing of the OpenROAD flow's route report and of the timing runs."""

from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_known_answer():
    assert run.route_violations(case("route_metrics.json"), case("route_drc.rpt")) == 3


def test_clean_route_has_an_empty_report():
    assert run.route_violations('{"detailedroute__route__drc_errors": 0}', "") == 0


def test_route_report_and_metrics_must_agree():
    with pytest.raises(run.FlowError):
        run.route_violations(case("route_metrics.json"), "")
    with pytest.raises(run.FlowError):
        run.route_violations('{"detailedroute__route__drc_errors": 0}', case("route_drc.rpt"))


def test_garbled_or_incomplete_route_reports_fail():
    with pytest.raises(run.FlowError):
        run.route_violations(case("route_metrics_garbled.json"), "")
    with pytest.raises(run.FlowError):
        run.route_violations('{"detailedroute__route__wirelength": 10698}', "")
    with pytest.raises(run.FlowError):
        run.route_violations('{"detailedroute__route__drc_errors": "3"}', case("route_drc.rpt"))
    with pytest.raises(run.FlowError):
        run.route_violations(case("route_metrics.json"), case("route_drc.rpt").replace("srcs:", "sources"))


def test_slacks_keep_setup_and_hold_apart_and_their_sign():
    assert run.slacks(case("timing_slow.log")) == (47.8745, 0.4402)
    assert run.slacks(case("timing_fast.log")) == (49.1752, -0.05)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_either_order(order):
    timed = {corner: run.slacks(case(f"timing_{corner}.log")) for corner in order}
    assert run.worst(timed) == (47.8745, -0.05)


@pytest.mark.parametrize("name", ["timing_cut.log", "timing_garbled.log", "timing_unconstrained.log"])
def test_cut_garbled_or_unconstrained_timing_fails(name):
    with pytest.raises(run.FlowError):
        run.slacks(case(name))


def test_a_repeated_slack_line_fails():
    with pytest.raises(run.FlowError):
        run.slacks(case("timing_slow.log") + case("timing_fast.log"))


def test_missing_report_and_no_corner_fail(tmp_path):
    with pytest.raises(run.FlowError):
        run.read(tmp_path / "5_2_route.json")
    with pytest.raises(run.FlowError):
        run.worst({})
