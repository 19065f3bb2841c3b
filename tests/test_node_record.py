"""Tests of the node record's netlist probes and readings."""

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import node_record  # noqa: E402

CELL = """.subckt stage x y vdd vss
XM1 y g vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XR1 vdd y vss rppd w=0.5u l=4u
XC1 x g cap_cmim w=20u l=20u
.ends stage
"""


def test_probe_net_puts_a_source_in_series_with_each_instance_on_the_net():
    text, probes = node_record.probe_net(CELL, "stage", "y", "yp")
    assert probes == [("vyp0", "xm1"), ("vyp1", "xr1")]
    assert "XM1 y_vyp0 g vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1" in text
    assert "vyp0 y y_vyp0 0" in text
    # the body of a resistor is not its net
    assert "XR1 vdd y_vyp1 vss rppd w=0.5u l=4u" in text
    assert "XC1 x g cap_cmim" in text


def test_probe_net_fails_without_the_cell_or_the_net():
    with pytest.raises(node_record.RecordError, match="no subcircuit"):
        node_record.probe_net(CELL, "other", "y", "yp")
    with pytest.raises(node_record.RecordError, match="no instance"):
        node_record.probe_net(CELL, "stage", "out", "yp")


def printed(ratios, zx=50.0, yy=0.02 + 0.01j, gates=(("ng", 0.02), ("pg", 0.01))):
    lines = [f"gm {gate} {value}" for gate, value in gates]
    for index in range(len(node_record.FREQUENCIES)):
        lines.append(f"zx {index} {complex(zx).real} {complex(zx).imag}")
        for name, value in ratios.items():
            lines.append(f"tf {index} {name} {value.real} {value.imag}")
        lines.append(f"cy {index} node {yy.real} {yy.imag}")
    return "\n".join(lines)


RATIOS = {"x": 0.5 + 0j, "gn": 2 + 0j, "gp": 2 + 0j, "dn": -4 + 0j, "dp": -4 + 0j, "ng": 0.9 + 0j, "pg": 0.8j,
          "y": -10 + 0j, "out": -7.5 + 0j}


def test_small_signal_figures_give_the_factors_of_s21():
    figures = node_record.small_signal_figures(node_record.read_lines(printed(RATIOS)))
    first = figures[0]
    assert first["x_emf"] == pytest.approx(1.0)
    assert first["gm3_op"] == pytest.approx(0.03)
    assert first["gm3_x"] == pytest.approx(abs(0.02 * 0.9 + 0.01 * 0.8j))
    assert abs(first["zy"]) == pytest.approx(1 / abs(0.02 + 0.01j))
    assert first["gm_eff"] == pytest.approx(10 * abs(0.02 + 0.01j))
    assert first["out_y"] == pytest.approx(0.75)
    assert first["s21_db"] == pytest.approx(20 * math.log10(0.5 * 7.5 * 2))
    assert first["gin"] == pytest.approx(0.02)
    omega = 2 * math.pi * node_record.FREQUENCIES[0]
    assert first["cy"] == pytest.approx(0.01 / omega)


def test_small_signal_figures_refuse_a_missing_node_or_gate():
    ratios = dict(RATIOS)
    del ratios["dp"]
    with pytest.raises(node_record.RecordError, match="dp"):
        node_record.small_signal_figures(node_record.read_lines(printed(ratios)))
    with pytest.raises(node_record.RecordError, match="ng and pg"):
        node_record.small_signal_figures(node_record.read_lines(printed(RATIOS, gates=(("ng", 0.02),))))


def test_garbled_record_lines_fail():
    with pytest.raises(node_record.RecordError, match="not read"):
        node_record.read_lines("tf 0 x 0.5\n")
    with pytest.raises(node_record.RecordError, match="not a number"):
        node_record.read_lines("gm ng nan-ish\n")
    with pytest.raises(node_record.RecordError, match="not finite"):
        node_record.read_lines("gm ng inf\n")


def test_capacitance_split_reads_each_probe():
    omega = 2 * math.pi * 2.4e9
    index = node_record.FREQUENCIES.index(2.4e9)
    lines = [f"cy {index} node 0.01 {omega * 300e-15}", f"cy {index} xcs.xmk0 0.001 {omega * 100e-15}",
             f"cy {index} xbuf.xcin 0 {omega * 60e-15}"]
    total, parts = node_record.capacitance_split(node_record.read_lines("\n".join(lines)), index)
    assert total == pytest.approx(300e-15)
    assert parts == {"xcs.xmk0": pytest.approx(100e-15), "xbuf.xcin": pytest.approx(60e-15)}
    with pytest.raises(node_record.RecordError, match="admittance of y"):
        node_record.capacitance_split(node_record.read_lines(lines[1]), index)


def test_stack_margins_are_vds_less_vdsat_and_refuse_a_gap():
    devices = [("xcore.xcs.xmn0", "sg13_lv_nmos"), ("xcore.xcs.xmp0", "sg13_lv_pmos")]
    lines = []
    for code in node_record.STACK_CODES:
        lines += [f"st {code} xcore.xcs.xmn0 0.30 0.25", f"st {code} xcore.xcs.xmp0 0.20 0.28"]
    margins = node_record.stack_margins(node_record.read_lines("\n".join(lines)), devices)
    assert margins[(0, "xcore.xcs.xmn0")] == pytest.approx(50)
    assert margins[(15, "xcore.xcs.xmp0")] == pytest.approx(-80)
    with pytest.raises(node_record.RecordError, match="xmp0 at code 8"):
        node_record.stack_margins(node_record.read_lines("\n".join(line for line in lines
                                                                     if line != "st 8 xcore.xcs.xmp0 0.20 0.28")), devices)


def noise_text(parts, inoise=1e-9):
    total = sum(value ** 2 for name, value in parts.items() if not name.endswith("_idid")) ** 0.5
    lines = [f"onoise_spectrum = {total:.10e}", f"inoise_spectrum = {inoise:.10e}", "frequency = 2.4e9"]
    lines += [f"{name} = {value:.10e}" for name, value in parts.items()]
    return "\n".join(lines)


def test_shares_group_the_copies_and_sort_both_ways():
    parts = {f"onoise_n.xdut.xcore.xcs.xmp{n}.nsg13_lv_pmos": 1e-9 for n in range(4)}
    parts["onoise_n.xdut.xcore.xcs.xmp0.nsg13_lv_pmos_idid"] = 0.5e-9
    parts["onoise_r.xdut.xl1.r1"] = 1e-9
    parts["onoise_n.xdut.xbuf.xmf0.nsg13_lv_nmos"] = 1.5e-9
    nf, rows = node_record.share_table([noise_text(parts), noise_text(parts)])
    assert nf[0] == pytest.approx(float(measure.noise_figure_db(1e-9)))
    assert rows[2:] == ["| xcore.xcs.xmp (copies) | 55.2 % | 55.2 % |", "| xbuf.xmf (copies) | 31.0 % | 31.0 % |",
                        "| xl1.r1 | 13.8 % | 13.8 % |"]
    parts["onoise_n.xdut.xbuf.xmf0.nsg13_lv_nmos"] = 3e-9
    _, rows = node_record.share_table([noise_text(parts)])
    assert rows[2:] == ["| xbuf.xmf (copies) | 64.3 % |", "| xcore.xcs.xmp (copies) | 28.6 % |", "| xl1.r1 | 7.1 % |"]


def test_shares_that_do_not_add_up_or_are_missing_fail():
    text = noise_text({"onoise_r.xdut.xl1.r1": 1e-9}).replace("onoise_spectrum = 1.0", "onoise_spectrum = 2.0")
    with pytest.raises(measure.MeasureError, match="do not add up"):
        node_record.share_table([text])
    with pytest.raises(measure.MeasureError, match="inoise_spectrum"):
        node_record.share_table(["onoise_spectrum = 1e-9\n"])


def test_polar_form():
    assert node_record.polar(cmath.rect(2, math.radians(-30))) == "2 at -30 deg"
