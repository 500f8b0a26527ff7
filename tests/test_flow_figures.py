import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
SCRIPT = ROOT / "scripts/flow_figures.py"


def run(route_log, *timing):
    paths = [str(CASES / name) for name in (route_log, *timing)]
    return subprocess.run([sys.executable, str(SCRIPT), *paths], capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_known_answer():
    figures = printed(run("route_clean.log", "timing_slow.rpt", "timing_fast.rpt"))
    assert figures == {"setup_slack_ns": 8.4158, "hold_slack_ns": -0.12, "violations": 0}


@pytest.mark.parametrize("order", [("timing_slow.rpt", "timing_fast.rpt"),
                                   ("timing_fast.rpt", "timing_slow.rpt")])
def test_worst_corner_in_either_order(order):
    figures = printed(run("route_clean.log", *order))
    assert figures["setup_slack_ns"] == 8.4158
    assert figures["hold_slack_ns"] == -0.12


def test_last_drc_count_plus_last_antenna_count():
    figures = printed(run("route_violations.log", "timing_slow.rpt"))
    assert figures["violations"] == 5


@pytest.mark.parametrize("route_log, timing", [
    ("route_clean.log", ["no_such_report.rpt"]),
    ("no_such.log", ["timing_slow.rpt"]),
    ("route_garbled.log", ["timing_slow.rpt"]),
    ("route_no_antenna.log", ["timing_slow.rpt"]),
    ("route_clean.log", ["timing_slow.rpt", "timing_garbled.rpt"]),
    ("route_clean.log", ["timing_slow.rpt", "timing_no_hold.rpt"]),
    ("route_clean.log", ["timing_slow.rpt", "timing_unconstrained.rpt"]),
    ("route_clean.log", ["timing_slow.rpt", "timing_slow.rpt"]),
    ("timing_slow.rpt", ["route_clean.log"]),
])
def test_bad_input_fails(route_log, timing):
    result = run(route_log, *timing)
    assert result.returncode != 0
    assert result.stdout == ""
