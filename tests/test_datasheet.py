"""Performance table of the datasheet from a run's values.csv."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"


def block(tmp_path, values_text, pending_text=""):
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(values_text)
    return datasheet.generated_block(folder, "a test run", [CASES / "datasheet_rows.toml"], pending)


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name}:"))


def test_figures_by_corner_and_status(tmp_path):
    text = block(tmp_path, (CASES / "datasheet_values.csv").read_text())
    gain = row_line(text, "gain")
    assert "| 7.64 | 5.42 | 12.5 | 11 |" in gain
    assert gain.endswith("| missed |")
    assert "extracted core, bench sparam" in gain


def test_samples_give_least_and_greatest_in_either_order(tmp_path):
    values = (CASES / "datasheet_values.csv").read_text()
    text = block(tmp_path, values)
    assert "0 to 3 (3 samples)" in row_line(text, "trim")
    lines = values.splitlines()
    reordered = "\n".join([lines[0]] + list(reversed(lines[1:]))) + "\n"
    shutil.rmtree(tmp_path / "run")
    text = block(tmp_path, reordered)
    assert "0 to 3 (3 samples)" in row_line(text, "trim")
    assert row_line(text, "trim").endswith("| missed |")


def test_source_and_unmeasured_corner(tmp_path):
    values = "row,where,value\nweights,tt,1.3\n"
    text = block(tmp_path, values)
    weights = row_line(text, "weights")
    assert "schematic core, bench oppoint" in weights
    assert "not measured" in weights


def test_met_row_on_the_pending_list_fails(tmp_path):
    values = "row,where,value\ngain,tt,12\ngain,ss_cold,12\ngain,ss_hot,12\ngain,ff_cold,12\n"
    with pytest.raises(datasheet.DatasheetError):
        block(tmp_path, values, "frovane:spec:gain  a reason\n")


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "spec" / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        block(tmp_path, "row,where,value\ngain,tt,seven\n")
    shutil.rmtree(tmp_path / "run")
    with pytest.raises(datasheet.DatasheetError):
        block(tmp_path, "row,where,value\ngain,nokit_corner,7\n")


def test_samples_without_a_value_are_counted_from_the_logs(tmp_path):
    for sample, text in ((1, "done = 1\nfail = 0\ncode_err = 3\n"), (2, "done = 1\nfail = 1\n"),
                         (3, "done = 1\nfail = 0\ncode_err = 0\n")):
        folder = tmp_path / "run" / "spec" / "trim" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    text = block(tmp_path, "row,where,value\n")
    trim = row_line(text, "trim")
    assert "0 to 3, 2 of 3 samples with a value" in trim
    assert trim.endswith("| missed |")


def test_garbled_printed_value_fails(tmp_path):
    folder = tmp_path / "run" / "spec" / "trim" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("code_err = three\n")
    with pytest.raises(datasheet.DatasheetError):
        block(tmp_path, "row,where,value\n")
