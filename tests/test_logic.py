"""Tests of the result reading in benches/logic.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def results_text():
    return (CASES / "logic_results.log").read_text()


def test_counts_of_a_failed_run():
    assert logic.read_figures(results_text()) == {"failures": 3, "reset_x": 1}


def test_clean_run():
    assert logic.read_figures("failures = 0\nreset_x = 0\n") == {"failures": 0, "reset_x": 0}


@pytest.mark.parametrize("figures", [{"failures": 0, "reset_x": 1}, {"failures": 1, "reset_x": 0}])
def test_either_count_fails(figures):
    assert not logic.passed(figures)
    assert logic.passed({"failures": 0, "reset_x": 0})


@pytest.mark.parametrize("dropped", ["failures = 3", "reset_x = 1"])
def test_missing_line(dropped):
    text = results_text().replace(dropped + "\n", "")
    with pytest.raises(logic.LogicError, match="no result line"):
        logic.read_figures(text)


@pytest.mark.parametrize("line, garbled", [
    ("failures = 3", "failures = three"),
    ("failures = 3", "failures = -3"),
    ("failures = 3", "failures = 3 of 40"),
    ("reset_x = 1", "reset_x: 1"),
])
def test_garbled_line(line, garbled):
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read_figures(results_text().replace(line, garbled))


def test_repeated_line():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.read_figures(results_text() + "failures = 0\n")


def test_empty_log():
    with pytest.raises(logic.LogicError):
        logic.read_figures("")


def test_missing_tool(tmp_path):
    with pytest.raises(logic.LogicError, match="not found"):
        logic.run(["iverilog-missing"], tmp_path / "run.log")


def test_failed_tool(tmp_path):
    with pytest.raises(logic.LogicError, match="status 1"):
        logic.run(["false"], tmp_path / "run.log")
