# ==============================================================================
# test_flow_figures.py   tests of the flow's figure parser
# ==============================================================================

import os
import shutil
import subprocess
import sys
from datetime import datetime
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "flow_figures.py"
CASES  = ROOT / "tests" / "cases" / "flow"


def run(*arguments):
    command = [sys.executable, str(SCRIPT)] + [str(argument) for argument in arguments]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_report():
    result = run(CASES / "known")
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == [
        "setup_slack_ns = 1.235",
        "hold_slack_ns = 0.287",
        "route_violations = 0",
    ]


def test_negative_slack_keeps_its_sign():
    result = run(CASES / "negative_slack")
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == [
        "setup_slack_ns = -0.413",
        "hold_slack_ns = -0.031",
        "route_violations = 3",
    ]


def test_run_line(tmp_path):
    logs = tmp_path / "base"
    shutil.copytree(CASES / "known", logs)
    older = datetime(2026, 12, 20, 9, 15).timestamp()
    newer = datetime(2026, 12, 21, 17, 40).timestamp()
    os.utime(logs / "5_2_route.json", (older, older))
    os.utime(logs / "6_report.json", (newer, newer))

    result = run(logs)
    assert result.returncode == 0, result.stderr
    others = [line for line in result.stdout.splitlines() if line not in figure_lines(result.stdout)]
    assert others == [f"run {logs.resolve()}, metrics written 2026-12-21 17:40"]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("no_hold_key",      "no finish__timing__hold__ws"),
    ("no_route_report",  "cannot read"),
    ("garbled",          "not JSON"),
    ("fractional_count", "not a count"),
    ("text_slack",       "not a number"),
])
def test_bad_report_fails(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_folder(tmp_path):
    result = run(tmp_path / "absent")
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_argument():
    result = run()
    assert result.returncode != 0
    assert "usage" in result.stderr
