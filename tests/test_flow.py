# ----------------------------------------------------------------------------
# test_flow.py    Reading the OpenROAD flow's reports
# ----------------------------------------------------------------------------

import json

import pytest

from becanto import flow
from benches import flow as bench_flow

TIMING = """OpenROAD v2.0
[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef
setup_slack_ns = 3.2100
hold_slack_ns = 0.1840
"""


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slacks_of_a_known_report():
    assert flow.slacks(TIMING) == {"setup": 3.21, "hold": 0.184}


def test_negative_slack_is_kept_negative():
    text = TIMING.replace("3.2100", "-1.5000")
    assert flow.slacks(text)["setup"] == -1.5


def test_missing_hold_section_fails():
    with pytest.raises(flow.FlowError, match="hold"):
        flow.slacks(TIMING.replace("hold_slack_ns = 0.1840\n", ""))


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.slacks(TIMING.replace("0.1840", "0.1.84"))


def test_untimed_design_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.slacks(TIMING.replace("3.2100", "1e+30"))


def test_slack_printed_twice_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.slacks(TIMING + "setup_slack_ns = 1.0\n")


def test_worst_slack_picks_the_least_in_both_orders():
    slow = {"setup": 0.8, "hold": 0.5}
    fast = {"setup": 4.0, "hold": 0.2}
    for by_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = flow.worst_slacks(by_corner)
        assert worst["setup"] == (0.8, "slow")
        assert worst["hold"] == (0.2, "fast")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def test_route_violations_of_a_known_report():
    text = json.dumps({"detailedroute__route__wirelength": 4211, flow.ROUTE_KEY: 3})
    assert flow.route_violations(text) == 3


def test_route_report_without_count_fails():
    with pytest.raises(flow.FlowError, match="no"):
        flow.route_violations(json.dumps({"detailedroute__route__wirelength": 4211}))


def test_garbled_route_count_fails():
    for value in ("3", 2.5, -1, None, True):
        with pytest.raises(flow.FlowError):
            flow.route_violations(json.dumps({flow.ROUTE_KEY: value}))
    with pytest.raises(flow.FlowError, match="JSON"):
        flow.route_violations('{"detailedroute__route__drc_errors": 0')


def test_drc_count_of_a_known_report():
    assert flow.drc_count("0\n") == 0
    assert flow.drc_count("12\n") == 12


def test_empty_or_garbled_drc_count_fails():
    for text in ("", "\n", "1 2\n", "twelve\n", "3\n4\n", "-1\n"):
        with pytest.raises(flow.FlowError):
            flow.drc_count(text)


# ----------------------------------------------------------------------------
# DRC deck
# ----------------------------------------------------------------------------

def test_drc_deck_runs_on_one_thread(tmp_path):
    source = tmp_path / "platform.lydrc"
    source.write_text("deep\n# use 4 cpu cores\nthreads(4)\nverbose(true)\n")
    text = bench_flow.single_thread_deck(source, tmp_path / "copy.lydrc").read_text()
    assert "threads(1)" in text and "threads(4)" not in text


def test_drc_deck_without_threads_fails(tmp_path):
    source = tmp_path / "platform.lydrc"
    source.write_text("deep\nverbose(true)\n")
    with pytest.raises(flow.FlowError):
        bench_flow.single_thread_deck(source, tmp_path / "copy.lydrc")
