"""Tests of the flow's report reading in flow/flow_reports.py."""

import sys
from pathlib import Path

import pytest
from figure_cli import run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow_reports.py"
sys.path.insert(0, str(SCRIPT.parent))

import flow_reports  # noqa: E402
from flow_reports import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def run_cli(*arguments):
    return run_script(SCRIPT, *arguments)


# Route reports

def test_clean_route_has_no_violations():
    log = case("flow_route_clean.log")
    assert flow_reports.route_drc_count("", log) == 0
    assert flow_reports.antenna_count("", log) == 0


def test_dirty_route_counts():
    log = case("flow_route_dirty.log")
    assert flow_reports.route_drc_count(case("flow_drc_dirty.rpt"), log) == 3
    assert flow_reports.antenna_count(case("flow_antennas_dirty.rpt"), log) == 2


def test_report_and_log_must_agree():
    with pytest.raises(ReportError, match="lists 3 violations"):
        flow_reports.route_drc_count(case("flow_drc_dirty.rpt"), case("flow_route_clean.log"))
    with pytest.raises(ReportError, match="lists 0 nets"):
        flow_reports.antenna_count("", case("flow_route_dirty.log"))


def test_unfinished_route_fails():
    log = case("flow_route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError, match="complete"):
        flow_reports.route_drc_count("", log)


def test_log_without_antenna_count_fails():
    log = "".join(line for line in case("flow_route_clean.log").splitlines(True) if "ANT-0002" not in line)
    with pytest.raises(ReportError, match="net violations"):
        flow_reports.antenna_count("", log)


def test_garbled_route_reports_fail():
    drc = case("flow_drc_dirty.rpt").replace("\tbbox = (64.5450", "\tbbox (64.5450")
    with pytest.raises(ReportError, match="DRC report, line 6"):
        flow_reports.route_drc_count(drc, case("flow_route_dirty.log"))
    antennas = case("flow_antennas_dirty.rpt") + "Net clk2 violated\n"
    with pytest.raises(ReportError, match="antenna report"):
        flow_reports.antenna_count(antennas, case("flow_route_dirty.log"))


# Corner timing

def test_corner_slacks_known():
    assert flow_reports.corner_slacks(case("flow_timing_slow.rpt")) == (77.9471, 0.3502)
    assert flow_reports.corner_slacks(case("flow_timing_fast.rpt")) == (79.1536, 0.1459)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_either_order(order):
    reports = {corner: case(f"flow_timing_{corner}.rpt") for corner in order}
    setup, hold = flow_reports.worst_slacks(reports)
    assert setup == (77.9471, "slow")
    assert hold == (0.1459, "fast")


@pytest.mark.parametrize("order", [("hold_miss", "fast"), ("fast", "hold_miss")])
def test_negative_hold_is_worst(order):
    reports = {corner: case(f"flow_timing_{corner}.rpt") for corner in order}
    setup, hold = flow_reports.worst_slacks(reports)
    assert setup == (79.1536, "fast")
    assert hold == (-0.0213, "hold_miss")


@pytest.mark.parametrize("change, message", [
    (("worst slack min 0.3502\n", ""), "no min line"),
    (("worst slack max 77.9471", "worst slack max INF"), "no path was timed"),
    (("worst slack min 0.3502", "worst slack min 0.3502\nworst slack min 0.3502"), "two worst min"),
    ((" clkload2/Y", " _087_/Y"), "without parasitics: _087_/Y"),
    (("Found 0 partially", "Found 2 partially"), "partly annotated"),
    (("Found 3 unannotated drivers.\n", ""), "unexpected line"),
    (("worst slack max", "Error: worst slack max"), "unexpected line"),
])
def test_garbled_timing_report_fails(change, message):
    report = case("flow_timing_slow.rpt").replace(*change)
    with pytest.raises(ReportError, match=message):
        flow_reports.corner_slacks(report)


def test_no_corner_fails():
    with pytest.raises(ReportError):
        flow_reports.worst_slacks({})


# Command line

def route_arguments(log="flow_route_dirty.log", drc="flow_drc_dirty.rpt", antennas="flow_antennas_dirty.rpt"):
    return ["--route-log", CASES / log, "--drc", CASES / drc, "--antennas", CASES / antennas]


def test_cli_figures():
    code, figures, _ = run_cli(*route_arguments(), "--timing", f"fast={CASES / 'flow_timing_fast.rpt'}",
                               "--timing", f"slow={CASES / 'flow_timing_slow.rpt'}")
    assert code == 0
    assert figures == {"violations": 5, "setup_slack_ns": 77.9471, "hold_slack_ns": 0.1459}


def test_cli_missing_report_fails(tmp_path):
    code, figures, error = run_cli(*route_arguments(drc=tmp_path / "5_route_drc.rpt"),
                                   "--timing", f"slow={CASES / 'flow_timing_slow.rpt'}")
    assert code != 0 and not figures
    assert "can't read" in error


def test_cli_corner_named_twice_fails():
    slow = f"slow={CASES / 'flow_timing_slow.rpt'}"
    code, figures, _ = run_cli(*route_arguments(), "--timing", slow, "--timing", slow)
    assert code != 0 and not figures
