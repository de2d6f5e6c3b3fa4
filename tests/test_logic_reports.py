"""Figure parsing of the sequencer's Icarus runner and of the flow script."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


icarus = load("icarus", "tests/logic/icarus.py")
seq_flow = load("seq_flow", "flow/seq_flow.py")


# Icarus logs

def test_figures_read_from_bench_log():
    log = "FAIL at 950.0 ns: CORE_EN rise late\nwake_us = 4.102\nfailures = 3\nVCD info: none\n"
    figures = icarus.parse_figures(log)
    assert figures == {"wake_us": 4.102, "failures": 3.0}
    assert icarus.count_figure(figures, "failures") == 3


def test_figure_printed_twice_is_refused():
    with pytest.raises(icarus.BenchError):
        icarus.parse_figures("failures = 0\nfailures = 1\n")


def test_garbled_figure_is_refused():
    with pytest.raises(icarus.BenchError):
        icarus.parse_figures("failures = x\n")


def test_missing_count_fails():
    with pytest.raises(icarus.BenchError):
        icarus.count_figure(icarus.parse_figures("wake_us = 4.1\n"), "failures")


@pytest.mark.parametrize("value", ["-1", "2.5"])
def test_count_must_be_a_whole_number(value):
    with pytest.raises(icarus.BenchError):
        icarus.count_figure(icarus.parse_figures(f"unknown_outputs = {value}\n"), "unknown_outputs")


def test_runs_summed_and_named():
    outputs = [("fast", "wake_us = 4.1\nfailures = 2\n"),
               ("slow", "FAIL at 5.0 ns: READY early\nwake_us = 6.66\nfailures = 0\n")]
    lines = icarus.summarise("failures", outputs)
    assert lines[-1] == "failures = 2"
    assert "fast_wake_us = 4.1" in lines and "slow_wake_us = 6.66" in lines
    assert "slow: FAIL at 5.0 ns: READY early" in lines
    assert icarus.summarise("failures", list(reversed(outputs)))[-1] == "failures = 2"


def test_run_without_its_count_fails():
    with pytest.raises(icarus.BenchError):
        icarus.summarise("failures", [("fast", "failures = 0\n"), ("slow", "wake_us = 6.6\n")])


# flow reports

DRC = "detailedroute__route__drc_errors"
ANTENNA = "detailedroute__antenna__violating__nets"


def test_route_counts_from_metrics():
    metrics = json.dumps({"detailedroute__route__drc_errors__iter:2": 8, DRC: 2, ANTENNA: 1})
    assert seq_flow.route_counts(metrics) == {"drc_violations": 2, "antenna_violations": 1}


@pytest.mark.parametrize("metrics", [
    "{}",
    "not json",
    json.dumps({DRC: 0}),
    json.dumps({DRC: -1, ANTENNA: 0}),
    json.dumps({DRC: 0, ANTENNA: "none"}),
])
def test_route_counts_refuse_bad_metrics(metrics):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_counts(metrics)


def test_slacks_keep_sign_and_order():
    log = "check_setup\nsetup_slack_ns = 78.25\nhold_slack_ns = -0.0312\n"
    assert seq_flow.slacks(log) == {"setup_slack_ns": 78.25, "hold_slack_ns": -0.0312}
    swapped = "hold_slack_ns = 0.31\nsetup_slack_ns = 19.5\n"
    assert seq_flow.slacks(swapped) == {"setup_slack_ns": 19.5, "hold_slack_ns": 0.31}


@pytest.mark.parametrize("log", [
    "setup_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = INF\n",
    "setup_slack_ns = 1e+30\nhold_slack_ns = 0.2\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.2\n",
])
def test_slacks_refuse_missing_garbled_or_unconstrained(log):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.slacks(log)


def test_worst_slack_over_corners_in_both_orders():
    slow = {"setup_slack_ns": 19.48, "hold_slack_ns": 1.07}
    fast = {"setup_slack_ns": 19.88, "hold_slack_ns": 0.14}
    for order in ([("slow", slow), ("fast", fast)], [("fast", fast), ("slow", slow)]):
        figures = seq_flow.worst_slacks(dict(order))
        assert figures["setup_slack_ns"] == 19.48
        assert figures["hold_slack_ns"] == 0.14
        assert figures["hold_slack_slow_ns"] == 1.07 and figures["setup_slack_fast_ns"] == 19.88


def test_worst_slack_needs_a_corner():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slacks({})
