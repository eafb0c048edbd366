# ==============================================================================
# test_flow.py : flow log, timing report and metrics parsing
# ==============================================================================
import json
import pathlib

import pytest

from haalo import flow

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SLOW = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"


def route_log():
    return (CASES / "flow_route.log").read_text()


def route_metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 18,
                       "detailedroute__route__drc_errors": count})


def slow_report():
    return (CASES / "flow_sta_slow.txt").read_text()


# ------------------------------------------------------------------------------
# Detailed route
# ------------------------------------------------------------------------------
def test_route_count_is_the_last_iteration():
    assert flow.route_violations(route_log(), route_metrics(0)) == 0


def test_route_after_antenna_repair_takes_the_second_run():
    again = ("[INFO DRT-0194] Start detail routing.\n"
             "[INFO DRT-0199]   Number of violations = 5.\n"
             "[INFO DRT-0199]   Number of violations = 2.\n"
             "[INFO DRT-0198] Complete detail routing.\n")
    assert flow.route_violations(route_log() + again, route_metrics(2)) == 2


def test_route_log_cut_before_completion_fails():
    cut = route_log().split("[INFO DRT-0198]")[0]
    with pytest.raises(flow.FlowError):
        flow.route_violations(cut, route_metrics(0))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", route_metrics(0))


def test_route_log_and_metrics_disagreeing_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_log(), route_metrics(3))


def test_route_metrics_missing_or_garbled_fail():
    for metrics in ("", "{", json.dumps({"other": 0}), json.dumps({flow.ROUTE_METRIC: "0"})):
        with pytest.raises(flow.FlowError):
            flow.route_violations(route_log(), metrics)


# ------------------------------------------------------------------------------
# Timing report
# ------------------------------------------------------------------------------
def test_slack_known_answer():
    assert flow.library_slack(slow_report(), SLOW) == (0.1558, 1.0675)


def test_negative_slack_is_read_with_its_sign():
    report = slow_report().replace("setup_slack_ns 0.1558", "setup_slack_ns -0.5979")
    assert flow.library_slack(report, SLOW) == (-0.5979, 1.0675)


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns 1.0675", ""),
    ("hold_slack_ns 1.0675", "hold_slack_ns abc"),
    ("hold_slack_ns 1.0675", "hold_slack_ns 1.0675\nhold_slack_ns 0.9"),
    ("setup_slack_ns 0.1558", "setup_slack_ns 100000000000000001988462483865600.0000"),
    ("setup_slack_ns 0.1558", "setup_slack_ns nan"),
    ("check_setup clean", "check_setup warnings"),
    ("ss_n40C_1v60", "ss_100C_1v60"),
])
def test_garbled_report_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.library_slack(slow_report().replace(old, new), SLOW)


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.library_slack("", SLOW)


def test_worst_slack_takes_each_least_in_both_orders():
    cold = (0.16, 1.07)
    hot = (0.81, 1.05)
    assert flow.worst_slack({"cold": cold, "hot": hot}) == (0.16, 1.05)
    assert flow.worst_slack({"hot": hot, "cold": cold}) == (0.16, 1.05)


def test_worst_slack_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


# ------------------------------------------------------------------------------
# Make variables and size
# ------------------------------------------------------------------------------
def test_make_variables_known_answer():
    text = "RESULTS_DIR: /work/results\nSLOW_TIMING_LIBS: a.lib b.lib\n"
    found = flow.make_variables(text, ["RESULTS_DIR", "SLOW_TIMING_LIBS"])
    assert found == {"RESULTS_DIR": "/work/results", "SLOW_TIMING_LIBS": "a.lib b.lib"}


def test_make_variable_missing_or_empty_fails():
    for text in ("RESULTS_DIR: /work/results\n", "RESULTS_DIR: /work/results\nLOG_DIR:\n"):
        with pytest.raises(flow.FlowError):
            flow.make_variables(text, ["RESULTS_DIR", "LOG_DIR"])


def test_design_size_known_answer():
    metrics = {"finish__design__instance__count__stdcell": 135,
               "finish__design__instance__area__stdcell": 1243.69,
               "finish__design__die__area": 2445.8}
    assert flow.design_size(json.dumps(metrics)) == {"cells": 135, "cell_area_um2": 1243.69,
                                                     "die_area_um2": 2445.8}


def test_design_size_missing_or_garbled_fails():
    for text in ("", "[]", json.dumps({"finish__design__die__area": 2445.8}),
                 json.dumps({"finish__design__instance__count__stdcell": "135",
                             "finish__design__instance__area__stdcell": 1243.69,
                             "finish__design__die__area": 2445.8})):
        with pytest.raises(flow.FlowError):
            flow.design_size(text)
