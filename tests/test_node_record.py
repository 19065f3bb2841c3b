"""Tests of the node record's tables."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import node_record  # noqa: E402


def noise_text(parts, inoise=1e-9):
    total = sum(value ** 2 for value in parts.values()) ** 0.5
    lines = [f"onoise_spectrum = {total:.10e}", f"inoise_spectrum = {inoise:.10e}", "frequency = 2.4e9"]
    lines += [f"{name} = {value:.10e}" for name, value in parts.items()]
    return "\n".join(lines)


def shares(parts):
    # a MOS total already holds its named parts, so the output noise is the sum over totals
    total = sum(value ** 2 for name, value in parts.items() if not name.endswith("_idid")) ** 0.5
    text = noise_text(parts).splitlines()
    text[0] = f"onoise_spectrum = {total:.10e}"
    return node_record.share_table("\n".join(text))[1]


def test_shares_group_the_cs_copies_and_sort_both_ways():
    parts = {f"onoise_n.xdut.xcore.xcs.xmp{n}.nsg13_lv_pmos": 1e-9 for n in range(4)}
    parts["onoise_n.xdut.xcore.xcs.xmp0.nsg13_lv_pmos_idid"] = 0.5e-9
    parts["onoise_r.xdut.xl1.r1"] = 1e-9
    parts["onoise_n.xdut.xbuf.xmf.nsg13_lv_nmos"] = 1.5e-9
    rows = shares(parts)
    assert rows[2:] == ["| xcore.xcs.xmp (four copies) | 55.2 % |", "| xbuf.xmf | 31.0 % |", "| xl1.r1 | 13.8 % |"]
    parts["onoise_n.xdut.xbuf.xmf.nsg13_lv_nmos"] = 3e-9
    rows = shares(parts)
    assert rows[2:] == ["| xbuf.xmf | 64.3 % |", "| xcore.xcs.xmp (four copies) | 28.6 % |", "| xl1.r1 | 7.1 % |"]


def test_shares_that_do_not_add_up_fail():
    text = noise_text({"onoise_r.xdut.xl1.r1": 1e-9}).replace("onoise_spectrum = 1.0", "onoise_spectrum = 2.0")
    with pytest.raises(measure.MeasureError, match="do not add up"):
        node_record.share_table(text)


def test_missing_noise_output_fails():
    with pytest.raises(measure.MeasureError, match="inoise_spectrum"):
        node_record.share_table("onoise_spectrum = 1e-9\n")


def test_transfer_table_reads_every_node_and_refuses_a_gap():
    lines = []
    for index in range(len(node_record.FREQUENCIES)):
        lines.append(f"tf {index} x 1.0 -10.0")
        lines += [f"tf {index} {name} {column + 2} {-10.0 * column - 90.0 * index}"
                  for column, (name, _) in enumerate(node_record.NODES)]
    rows = node_record.transfer_table("\n".join(lines))
    assert rows[2].startswith("| 0.5 | 1 at -10 deg | 2 at 0 deg | 3 at -10 deg")
    assert rows[-1].startswith("| 5 | 1 at -10 deg | 2 at -270 deg | 3 at -280 deg")
    with pytest.raises(measure.MeasureError, match="no transfer printed for y"):
        node_record.transfer_table("\n".join(line for line in lines if not line.startswith("tf 2 y")))
