import os
import subprocess
import sys

import pytest
from conftest import ROOT

from caurex.flow import FlowReportError, read_report, route_violations, timing_slacks, worst_slacks


@pytest.fixture
def flow_cases(cases):
    return cases / "flow"


def slacks_of(flow_cases, name):
    return timing_slacks(read_report(flow_cases / name), name)


def violations_of(flow_cases, log, drc):
    return route_violations(read_report(flow_cases / log), read_report(flow_cases / drc), log)


# TIMING

def test_slacks_known_answer(flow_cases):
    slacks = slacks_of(flow_cases, "sta_slow.txt")
    assert slacks.setup == pytest.approx(0.9782, abs=1e-4)
    assert slacks.hold == pytest.approx(0.2602, abs=1e-4)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners(flow_cases, order):
    corners = {corner: slacks_of(flow_cases, f"sta_{corner}.txt") for corner in order}
    worst = worst_slacks(corners)
    # setup binds at the slow corner and hold at the fast one
    assert worst.setup == pytest.approx(0.9782, abs=1e-4)
    assert worst.hold == pytest.approx(0.1001, abs=1e-4)
    assert corners["fast"].setup == pytest.approx(1.5944, abs=1e-4)
    assert corners["slow"].hold == pytest.approx(0.2602, abs=1e-4)


def test_negative_slack(flow_cases):
    slacks = slacks_of(flow_cases, "sta_negative.txt")
    assert slacks.setup == pytest.approx(-0.5218, abs=1e-4)
    assert slacks.hold == pytest.approx(-0.1398, abs=1e-4)
    assert worst_slacks({"slow": slacks, "fast": slacks_of(flow_cases, "sta_fast.txt")}).setup < 0


def test_truncated_session_fails(flow_cases):
    with pytest.raises(FlowReportError, match="worst slack min"):
        slacks_of(flow_cases, "sta_truncated.txt")


def test_unread_parasitics_fail(flow_cases):
    with pytest.raises(FlowReportError, match="unannotated"):
        slacks_of(flow_cases, "sta_unannotated.txt")


def test_missing_report_fails(flow_cases):
    with pytest.raises(FlowReportError, match="not found"):
        read_report(flow_cases / "sta_typical.txt")


def test_garbled_slack_fails():
    text = " time 1ns\nFound 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
    with pytest.raises(FlowReportError, match="no path was timed"):
        timing_slacks(text + "worst slack max INF\nworst slack min 0.1\n")
    with pytest.raises(FlowReportError, match="time unit"):
        timing_slacks(text.replace("1ns", "1ps") + "worst slack max 0.2\nworst slack min 0.1\n")


def test_no_corner_fails():
    with pytest.raises(FlowReportError):
        worst_slacks({})


# ROUTING

def test_clean_routing(flow_cases):
    assert violations_of(flow_cases, "route_clean.txt", "route_clean_drc.txt") == 0


def test_routing_with_violations(flow_cases):
    assert violations_of(flow_cases, "route_dirty.txt", "route_dirty_drc.txt") == 6


def test_unfinished_routing_fails(flow_cases):
    with pytest.raises(FlowReportError, match="did not complete"):
        violations_of(flow_cases, "route_unfinished.txt", "route_dirty_drc.txt")


@pytest.mark.parametrize(
    "log, drc",
    [("route_dirty.txt", "route_clean_drc.txt"), ("route_clean.txt", "route_dirty_drc.txt")],
)
def test_report_disagreeing_with_log_fails(flow_cases, log, drc):
    with pytest.raises(FlowReportError, match="DRC report"):
        violations_of(flow_cases, log, drc)


def test_garbled_drc_report_fails(flow_cases):
    log = read_report(flow_cases / "route_clean.txt")
    with pytest.raises(FlowReportError, match="no violation markers"):
        route_violations(log, "violation type Metal Spacing\n")


# SCRIPT

def run_flow(*arguments, environment=None):
    environment = {key: value for key, value in (environment or os.environ).items() if key != "SIGNOFF_DIR"}
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "run.py"), *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_flow_needs_a_folder():
    done = run_flow()
    assert done.returncode != 0
    assert done.stdout == ""


def test_flow_refuses_the_source_tree():
    done = run_flow(str(ROOT / "flow"))
    assert done.returncode != 0
    assert "source tree" in done.stderr


@pytest.mark.parametrize("recipe", ["", "\tfalse\n", "\ttrue\n"])
def test_flow_step_failing_fails(tmp_path, recipe):
    # an empty ORFS, a flow that stops, and one that ends without results
    flow_home = tmp_path / "orfs"
    if recipe:
        flow_home.mkdir()
        (flow_home / "Makefile").write_text("finish:\n" + recipe)
    done = run_flow(str(tmp_path / "work"), environment=dict(os.environ, FLOW_HOME=str(flow_home)))
    assert done.returncode != 0
    assert done.stdout == ""
