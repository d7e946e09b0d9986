# ==============================================================================
# test_flow.py  Tests of the flow script's readings
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402


def route_log(*counts, complete=True):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for iteration, count in enumerate(counts):
        lines.append(f"[INFO DRT-0195] Start {iteration}th optimization iteration.")
        lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
    if complete:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    lines.append("[INFO ANT-0002] Found 0 net violations.")
    return "\n".join(lines) + "\n"


def drc_report(count):
    entry = "violation type: Metal Spacing\n\tsrcs: net:a net:b\n\tbbox = (1, 2) - (3, 4) on Layer Metal2\n"
    return entry * count


# ------------------------------------------------------------------------------
# Figures of a timing session
# ------------------------------------------------------------------------------

def test_figures_read_each_name():
    text = "corner = slow\nsetup_slack_ns = 798.5063\nhold_slack_ns = -0.1150\ncells = 197\n"
    found = flow.figures(text, ("setup_slack_ns", "hold_slack_ns", "cells"), "log")
    assert found == {"setup_slack_ns": 798.5063, "hold_slack_ns": -0.115, "cells": 197}


def test_figures_ignore_longer_names():
    text = "setup_slack_ns = 2.0\nsetup_slack_slow_ns = 1.0\n"
    assert flow.figures(text, ("setup_slack_ns",), "log")["setup_slack_ns"] == 2.0


@pytest.mark.parametrize("text", [
    "",
    "hold_slack_ns = 0.1\n",
    "setup_slack_ns = \nhold_slack_ns = 0.1\n",
    "setup_slack_ns = INF\n",
    "setup_slack_ns = nan\n",
    "setup_slack_ns = 1.0e\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\n",
    "setup slack ns = 1.0\n",
])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(flow.FlowError):
        flow.figures(text, ("setup_slack_ns",), "log")


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_violations_last_iteration():
    assert flow.route_violations(route_log(35, 32, 18, 0), drc_report(0), "log") == 0
    assert flow.route_violations(route_log(35, 32), drc_report(32), "log") == 32


def test_violations_not_the_first_count():
    assert flow.route_violations(route_log(3, 12), drc_report(12), "log") == 12


@pytest.mark.parametrize("log, report", [
    (route_log(35, 0, complete=False), drc_report(0)),
    (route_log(), drc_report(0)),
    (route_log(35, ""), drc_report(0)),
    (route_log(35, "x"), drc_report(0)),
    (route_log(35, 0), None),
    (route_log(35, 2), drc_report(1)),
    (route_log(35, 0), drc_report(2)),
])
def test_violations_missing_or_garbled_fail(log, report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, report, "log")


# ------------------------------------------------------------------------------
# Worst of the corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [(0.35, -0.12), (-0.12, 0.35)])
def test_worst_takes_the_smaller_slack(slow, fast):
    by_corner = {"slow": {"hold_slack_ns": slow}, "fast": {"hold_slack_ns": fast}}
    assert flow.worst(by_corner, "hold_slack_ns") == -0.12
