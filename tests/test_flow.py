# ----------------------------------------------------------------------------
# test_flow.py: readers of the flow's final reports
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

import flow_bench

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# corner slacks
def test_negative_setup_at_slow():
    slacks = flow_bench.corner_slacks(case("flow_corners_slow_worse.rpt"))
    assert flow_bench.worst_slack(slacks, "max") == (-0.312, "slow")


def test_worse_corner_in_both_orders():
    slow_worse = flow_bench.corner_slacks(case("flow_corners_slow_worse.rpt"))
    fast_worse = flow_bench.corner_slacks(case("flow_corners_fast_worse.rpt"))
    assert flow_bench.worst_slack(slow_worse, "min") == (0.061, "fast")
    assert flow_bench.worst_slack(fast_worse, "min") == (0.09, "slow")
    assert flow_bench.worst_slack(fast_worse, "max") == (0.41, "fast")


@pytest.mark.parametrize("name", ["flow_corners_no_fast.rpt", "flow_corners_no_hold.rpt",
                                  "flow_corners_garbled.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.corner_slacks(case(name))


def test_empty_corner_report_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.corner_slacks("")


# finish report
def test_finish_worst_setup():
    assert flow_bench.finish_worst_setup(case("flow_finish.rpt")) == -0.31


def test_power_of_each_corner():
    text = case("flow_finish.rpt")
    assert flow_bench.power_mw(text, "fast") == pytest.approx(16.8)
    assert flow_bench.power_mw(text, "slow") == pytest.approx(10.8)


def test_power_table_missing_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.power_mw(case("flow_finish_no_fast_power.rpt"), "fast")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.finish_worst_setup(case("flow_corners_slow_worse.rpt"))


# routing
def test_route_counts_take_the_last_pass():
    text = case("flow_route.log")
    assert flow_bench.route_drc_count(text) == 3
    assert flow_bench.antenna_count(text) == (1, 4)


def test_route_log_garbled_or_missing_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.route_drc_count(case("flow_route_garbled.log"))
    with pytest.raises(flow_bench.ReportError):
        flow_bench.antenna_count(case("flow_corners_slow_worse.rpt"))


# metrics
def test_metric_missing_or_not_a_number_fails():
    metrics = {"finish__design__instance__count__stdcell": 6429, "text": "N/A"}
    assert flow_bench.metric(metrics, "finish__design__instance__count__stdcell") == 6429
    with pytest.raises(flow_bench.ReportError):
        flow_bench.metric(metrics, "finish__design__instance__area__stdcell")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.metric(metrics, "text")
