"""Tests of the CS sweep's fit, noise shares and scaling."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cs_sweep  # noqa: E402
import measure  # noqa: E402


def nf_db(u, a, b, c):
    return 10 * np.log10(1 + (a * (u - 1) ** 2 + b * u + c) / (1 + u) ** 2)


def test_fit_recovers_the_shares_and_the_minimum():
    u = np.array([0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0])
    a, b, c, optimum = cs_sweep.fit(u, nf_db(u, 3.7, 10.7, 1.3))
    assert (a, b, c) == pytest.approx((3.7, 10.7, 1.3), rel=1e-6)
    assert optimum == pytest.approx(1 + 2 * 1.3 / (4 * 3.7 - 10.7))
    # reversed order gives the same fit
    assert cs_sweep.fit(u[::-1], nf_db(u, 3.7, 10.7, 1.3)[::-1])[3] == pytest.approx(optimum)


def test_fit_without_a_minimum():
    u = np.linspace(0.5, 4, 8)
    assert cs_sweep.fit(u, nf_db(u, 0.4, 1.2, 1.6))[3] == pytest.approx(1 + 3.2 / 0.4)
    assert cs_sweep.fit(u, nf_db(u, 0.2, 1.2, 1.6))[3] is None


def test_fit_refuses_bad_points():
    with pytest.raises(measure.MeasureError):
        cs_sweep.fit([1.0, 2.0], [5.0, 5.1])
    with pytest.raises(measure.MeasureError):
        cs_sweep.fit([0.5, 1.0, 2.0], [5.0, float("nan"), 5.1])


NOISE = """frequency = 2.4e+09
inoise_spectrum = {inoise}
onoise_spectrum = 5.0e-09
onoise_n.xdut.xcore.xcg.xmn1.nsg13_lv_nmos = 2.0e-09
onoise_n.xdut.xcore.xcg.xmn1.nsg13_lv_nmos_idid = 1.6e-09
onoise_n.xdut.xcore.xcg.xmn1.nsg13_lv_nmos_rgate = 1.2e-09
onoise_n.xdut.xcore.xcs.xmn0.nsg13_lv_nmos = 3.0e-09
onoise_n.xdut.xcore.xcs.xmn0.nsg13_lv_nmos_igig = 2.0e-09
onoise_n.xdut.xcore.xcomb.xrup.nr1 = 2.0e-09
onoise_n.xdut.xcore.xcomb.xrup.nr1_body 1/f noise = 0.0e+00
onoise_n.xdut.xbuf.xm1.nsg13_lv_nmos = 2.0e-09
"""


def test_shares_count_each_device_once():
    # squares 4 + 9 + 4 + 8 = 25 of the total; the named parts would add 8.0 more
    text = NOISE.replace("xm1.nsg13_lv_nmos = 2.0e-09", f"xm1.nsg13_lv_nmos = {math.sqrt(8) * 1e-9}")
    inoise = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    shares = cs_sweep.noise_shares(text.format(inoise=inoise))
    assert shares["pair"] == pytest.approx(4 / 25)
    assert shares["cs"] == pytest.approx(9 / 25)
    assert shares["rest"] == pytest.approx(12 / 25)
    assert shares["nf_db"] == pytest.approx(3.0103, abs=1e-4)


def test_shares_refuse_a_partial_or_garbled_output():
    with pytest.raises(measure.MeasureError, match="add to"):
        cs_sweep.noise_shares(NOISE.format(inoise=1e-9))
    with pytest.raises(measure.MeasureError, match="inoise_spectrum"):
        cs_sweep.noise_shares(NOISE.replace("inoise_spectrum = {inoise}\n", ""))
    with pytest.raises(measure.MeasureError):
        cs_sweep.noise_shares(NOISE.format(inoise="1.0e-09x"))


def test_scaling_keeps_the_finger_width():
    cell = """.subckt cs_stage x y bn vdd vss
XMn0 y ng vss vss sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1   ; note
XMb bk bn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends cs_stage"""
    scaled = cs_sweep.scaled_cell(cell, 1.5)
    assert "XMn0 y ng vss vss sg13_lv_nmos w=36u l=0.13u ng=18 rfmode=1" in scaled
    assert "XMb bk bn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1" in scaled
    assert "w=12u l=0.13u ng=6" in cs_sweep.scaled_cell(cell, 0.5)


def test_header_reads_the_corner_from_the_limits():
    head, _, _ = cs_sweep.header("ss_hot")
    assert "cornerMOSlv.lib mos_ss" in head and "cornerRES.lib res_wcs" in head and "cornerCAP.lib cap_wcs" in head
    assert ".temp 105" in head and ".param vdd=1.08" in head
    head, _, _ = cs_sweep.header("tt")
    assert "cornerRES.lib res_typ" in head and ".temp 27" in head and ".param vdd=1.2" in head


def test_header_refuses_an_unknown_corner():
    with pytest.raises(cs_sweep.SweepError, match="no corner nocorner"):
        cs_sweep.header("nocorner")
