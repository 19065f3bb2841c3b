"""Tests of the finger merge applied to the extracted core."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 5 and fields[5].startswith("sg13_lv"):
            parameters = dict(item.split("=") for item in fields[6:])
            found[(fields[5], fields[2])] = (fields[1:5], parameters)
    return found


def test_parallel_fingers_join_and_the_rest_passes_through():
    merged = merge_fingers.merge(CASE.read_text().splitlines())
    found = devices(merged)
    assert len(found) == 3
    nets, nmos = found[("sg13_lv_nmos", "a")]
    assert nmos["ng"] == "3" and nmos["w"] == "6u" and nmos["ad"] == "1.14p" and nmos["pd"] == "7.14u"
    assert nets == ["y", "a", "vss", "vss"]
    assert found[("sg13_lv_pmos", "b")][1]["ng"] == "2"
    assert found[("sg13_lv_pmos", "b")][1]["w"] == "2u"
    # the finger with its gate on vss and no RF model stays alone
    assert found[("sg13_lv_nmos", "vss")][1]["ng"] == "1"
    assert "rfmode" not in found[("sg13_lv_nmos", "vss")][1]
    for kept in ("Cw0 a vss 1.5e-15", "Cw1 y vdd 2e-15", "X6 a y cap_cmim l=10u w=10u"):
        assert kept in merged


def test_large_groups_split_into_equal_devices():
    fingers = [f"X{n} y a vss vss sg13_lv_nmos w=2u l=0.13u rfmode=1" for n in range(30)]
    merged = merge_fingers.merge([".subckt big a y vss", *fingers, ".ends"])
    counts = sorted(int(dict(item.split("=") for item in line.split()[6:])["ng"]) for line in merged if "sg13_lv" in line)
    assert counts == [10, 10, 10]


@pytest.mark.parametrize("text, problem", [
    ([".subckt c a", "X0 a a a a sg13_lv_nmos w=2u", ".ends"], "without l"),
    ([".subckt c a", "X0 a a a a sg13_lv_nmos w=2u l=0.13u ng=4", ".ends"], "already multi-finger"),
    ([".subckt c a", "X0 a a a a sg13_lv_nmos w=2x l=0.13u", ".ends"], "cannot read"),
    ([".subckt c a", "X0 a a a a sg13_lv_nmos w=2u l=0.13u"], "ends inside"),
    ([".subckt c a", "Cw0 a 0 1f", ".ends"], "no transistor"),
])
def test_garbled_netlists_fail(text, problem):
    with pytest.raises(merge_fingers.NetlistError, match=problem):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
