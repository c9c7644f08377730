# ----------------------------------------------------------------------------
# test_flow.py
# Parsing helpers of the fesga_ctrl flow script
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402


# ---------------------------------------------------------------- figures
def test_figures_reads_named_lines():
    text = "worst slack 3.2\nsetup_slack_ns = 12.5210\nhold_slack_ns = -0.0400\nctrl_cells = 4071\n"
    found = flow.figures(text, ["setup_slack_ns", "hold_slack_ns", "ctrl_cells"])
    assert found == {"setup_slack_ns": 12.521, "hold_slack_ns": -0.04, "ctrl_cells": 4071}


def test_figures_refuses_missing_name():
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.figures("setup_slack_ns = 1.0\n", ["setup_slack_ns", "hold_slack_ns"])


def test_figures_refuses_unparsed_value():
    with pytest.raises(flow.FlowError, match="setup_slack_ns"):
        flow.figures("setup_slack_ns = INF\n", ["setup_slack_ns"])


def test_figures_refuses_repeated_name():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.figures("ctrl_cells = 10\nctrl_cells = 11\n", ["ctrl_cells"])


# ---------------------------------------------------------------- router count
def test_route_violations_takes_last_iteration():
    text = ("[INFO DRT-0195] Start 0th optimization iteration.\n"
            "    Number of violations = 582.\n"
            "[INFO DRT-0195] Start 1st optimization iteration.\n"
            "    Number of violations = 3.\n"
            "[INFO DRT-0195] Start 2nd optimization iteration.\n"
            "    Number of violations = 0.\n")
    assert flow.route_violations(text) == 0


def test_route_violations_refuses_log_without_count():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0180] Post processing.\n")
