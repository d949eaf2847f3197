"""Report parsing of flow/flow.py on small reports with known figures (no flow is run)."""

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SLOW = """corner slow
worst slack max 22.8751
worst slack min 0.3167
"""
FAST = """corner fast
worst slack max 23.9990
worst slack min -0.0125
"""


# Corner reports

def test_corner_slacks():
    assert flow.corner_slacks(SLOW, "slow") == {"setup": 22.8751, "hold": 0.3167}
    assert flow.corner_slacks(FAST, "fast") == {"setup": 23.999, "hold": -0.0125}


def test_corner_slacks_in_either_order():
    swapped = "corner slow\nworst slack min 0.3167\nworst slack max 22.8751\n"
    assert flow.corner_slacks(swapped, "slow") == {"setup": 22.8751, "hold": 0.3167}


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    (FAST, "first line"),
    ("corner slow\nworst slack max 22.8751\n", "no min slack"),
    ("corner slow\nworst slack min 0.3167\n", "no max slack"),
    ("corner slow\nworst slack max INF\nworst slack min 0.3167\n", "not a number"),
    ("corner slow\nworst slack max nan\nworst slack min 0.3167\n", "not a number"),
    ("corner slow\nworst slack max 22.8751\nworst slack min 0.31.67\n", "not a number"),
    ("corner slow\nworst slack max 22.8751\nworst slack min 0.3167\nworst slack min 0.2\n", "two lines"),
    ("corner slow\nworst slack max 22.8751\nworst slack min\n", "unexpected line"),
    ("corner slow\nworst slack max 22.8751\nError: no paths\nworst slack min 0.3167\n", "unexpected line"),
])
def test_bad_corner_report_fails(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slacks(text, "slow")


# Worst over the corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_least_slack(order):
    reports = {"slow": SLOW, "fast": FAST}
    per_corner = {corner: flow.corner_slacks(reports[corner], corner) for corner in order}
    assert flow.worst(per_corner) == {"setup": 22.8751, "hold": -0.0125}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_setup_at_slow_hold_at_fast(order):
    slacks = {"slow": {"setup": -0.5, "hold": 0.4}, "fast": {"setup": 3.0, "hold": 0.05}}
    assert flow.worst({corner: slacks[corner] for corner in order}) == {"setup": -0.5, "hold": 0.05}


def test_worst_without_a_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst({"slow": {"setup": 1.0, "hold": 0.1}})


# Metrics files

def write_json(folder, data):
    path = folder / "metrics.json"
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def test_route_violations(tmp_path):
    path = write_json(tmp_path, {"detailedroute__route__drc_errors__iter:0": 49,
                                 "detailedroute__route__drc_errors": 3})
    assert flow.route_violations(path) == 3


def test_area(tmp_path):
    path = write_json(tmp_path, {"finish__design__instance__area__stdcell": 3743.11})
    assert flow.metric(path, "finish__design__instance__area__stdcell") == 3743.11


@pytest.mark.parametrize("data, message", [
    ({"detailedroute__route__drc_errors__iter:0": 49}, "has no"),
    ({"detailedroute__route__drc_errors": "ERR"}, "not a number"),
    ({"detailedroute__route__drc_errors": None}, "not a number"),
    ({"detailedroute__route__drc_errors": 2.5}, "not a count"),
    ('{"detailedroute__route__drc_errors": 0', "not JSON"),
])
def test_bad_route_metric_fails(tmp_path, data, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(write_json(tmp_path, data))


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(tmp_path / "5_2_route.json")


# ORFS variables

def test_orfs_variables():
    text = "RESULTS_DIR: /build/results\nmake: Nothing to be done\nSLOW_LIB_FILES: /lib/slow.lib \n"
    assert flow.orfs_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"]) == {
        "RESULTS_DIR": "/build/results", "SLOW_LIB_FILES": "/lib/slow.lib"}


@pytest.mark.parametrize("text", ["RESULTS_DIR: /build/results\n", "RESULTS_DIR: /r\nSLOW_LIB_FILES: \n"])
def test_missing_orfs_variable_fails(text):
    with pytest.raises(flow.FlowError, match="SLOW_LIB_FILES"):
        flow.orfs_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])


def test_unset_flow_home_fails():
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
    assert result.stdout == ""
