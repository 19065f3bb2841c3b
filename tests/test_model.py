"""Tests of the model bench's block fits, third-order extraction and comparison."""

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import model  # noqa: E402
import search  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F = 2.4e9


def single_pole(resistance, pole, frequency=F):
    return resistance / (1 + 1j * frequency / pole)


# block fits

def test_single_pole_node_gives_back_its_resistance_and_pole():
    conductance, capacitance = model.admittance_fit(1 / single_pole(800.0, 3e9))
    assert 1 / conductance == pytest.approx(800.0, rel=1e-9)
    assert conductance / (2 * math.pi * capacitance) == pytest.approx(3e9, rel=1e-9)


def test_fitted_node_reproduces_the_impedance_at_another_frequency():
    conductance, capacitance = model.admittance_fit(1 / single_pole(500.0, 2e9))
    at_5g = 1 / (conductance + 2j * math.pi * 5e9 * capacitance)
    assert at_5g == pytest.approx(single_pole(500.0, 2e9, 5e9), rel=1e-9)


def test_delay_of_a_transconductance_and_its_sign():
    lagging = 7e-3 * cmath.exp(-2j * math.pi * F * 15e-12)
    assert model.delay_fit(lagging) == pytest.approx((7e-3, 15e-12), rel=1e-9)
    # an inverting stage with the same lag
    size, delay = model.delay_fit(-lagging, sign=-1)
    assert (size, delay) == pytest.approx((7e-3, 15e-12), rel=1e-9)
    # the wrong sign reads half a period away
    assert abs(model.delay_fit(-lagging, sign=1)[1] - 15e-12) > 100e-12


def test_series_elements():
    omega = 2 * math.pi * F
    assert model.series_fit(0.05 - 1j / (omega * 0.2e-12)) == pytest.approx((0.05, 0.2e-12), rel=1e-9)
    assert model.series_fit(2.26 + 1j * omega * 1.5e-9, inductive=True) == pytest.approx((2.26, 1.5e-9), rel=1e-9)
    with pytest.raises(measure.MeasureError):
        model.series_fit(1 + 10j)


# third order

def tone(rho, gain, amplitude, frequency=500e6, step=5e-12, periods=3, delay=0.0):
    count = int(round(periods / (frequency * step)))
    samples = []
    for index in range(count + 1):
        v = amplitude * math.sin(2 * math.pi * frequency * (index * step - delay))
        samples.append(gain * (v + rho * v ** 3))
    return samples


@pytest.mark.parametrize("rho", [-40.0, 25.0])
@pytest.mark.parametrize("gain", [7e-3, -36e-3])
def test_cubic_ratio_of_a_known_stage(rho, gain):
    samples = tone(rho, gain, 0.02, delay=20e-12)
    assert model.cubic_ratio(samples, 5e-12, 500e6, 0.02) == pytest.approx(rho, rel=0.01)


def test_cubic_ratio_needs_whole_periods():
    with pytest.raises(measure.MeasureError):
        model.cubic_ratio(tone(-40.0, 1.0, 0.02)[:100], 5e-12, 500e6, 0.02)


def test_detector_gain_and_its_sign():
    # output falls as k A^2 below its idle level
    levels = {f"det_{index}": 0.6 - 12.0 * amplitude ** 2 for index, amplitude in enumerate(model.DETECTOR_AMPLITUDES)}
    gain, spread = model.detector_gain(levels)
    assert gain == pytest.approx(12.0, rel=1e-9)
    assert spread == pytest.approx(1.0)
    rising = {f"det_{index}": 0.6 + 12.0 * amplitude ** 2 for index, amplitude in enumerate(model.DETECTOR_AMPLITUDES)}
    with pytest.raises(measure.MeasureError):
        model.detector_gain(rising)


# comparison with the transistors

def test_worst_code_in_both_orders():
    transistors = {0: 12.0, 8: 13.5, 15: 14.0}
    assert model.worst_error({0: 12.3, 8: 13.4, 15: 14.05}, transistors) == pytest.approx((0.3, 0))
    assert model.worst_error({0: 12.05, 8: 13.4, 15: 14.3}, transistors) == pytest.approx((0.3, 15))
    # a model below the transistors counts as much as one above
    assert model.worst_error({0: 11.6, 8: 13.5, 15: 14.0}, transistors) == pytest.approx((0.4, 0))


def test_worst_error_needs_every_compared_code():
    with pytest.raises(measure.MeasureError):
        model.worst_error({0: 12.0, 8: 13.5}, {0: 12.0, 8: 13.5, 15: 14.0})


def test_model_output_is_read():
    codes, band = model.parse_model((CASES / "model_output.txt").read_text())
    assert codes[8]["gain_db"] == 13.5 and codes[15]["balance_db"] == 1.0
    assert len(band) == 41


def test_garbled_or_short_model_output_fails():
    text = (CASES / "model_output.txt").read_text()
    with pytest.raises(search.BenchError):
        model.parse_model(text.replace("model 8 13.5", "model 8 nan"))
    with pytest.raises(search.BenchError):
        model.parse_model(text.replace("model 3 12.6 5.8 -5.0 -0.8", "model 3 12.6 5.8 -5.0"))
    with pytest.raises(search.BenchError):
        model.parse_model("\n".join(line for line in text.splitlines() if not line.startswith("model 15")))
    with pytest.raises(search.BenchError):
        model.parse_model("")


def test_ngspice_lines_are_read_and_a_missing_one_fails():
    values = model.read_lines("fig y_dn 0.0015 0.0014\nfig dac_8 7.3e-05\nother line\n", "blocks")
    assert values["y_dn"] == complex(0.0015, 0.0014)
    assert values["dac_8"] == 7.3e-05
    with pytest.raises(search.BenchError):
        model.need(values, "w_n", "blocks")
    with pytest.raises(search.BenchError):
        model.need(model.read_lines("fig w_n nan 0\n", "blocks"), "w_n", "blocks")


# netlists

def test_noise_groups_follow_the_nets():
    groups = model.core_groups((CASES / "model_core.spice").read_text())
    assert groups["x8"] == "cs" and groups["xm4_0"] == "cs"
    assert groups["xm11_0"] == "pair" and groups["xm6_0"] == "pair" and groups["xm13_0"] == "pair"
    assert groups["x67"] == "input"
    assert groups["x131"] == "rest" and groups["xm14_0"] == "rest"
    power = {"onoise_n.xdut.xcore.xm4_0.nsg13_lv_nmos": 4.0, "onoise_n.xdut.xcore.xm11_0.nsg13_lv_nmos": 1.0,
             "onoise_r.xdut.xl1.r1": 0.5, "onoise_n.xdut.xbuf.xmf0.nsg13_lv_nmos": 2.0}
    assert model.noise_groups(power, groups) == {"cs": 4.0, "pair": 1.0, "input": 0.5, "rest": 2.0}
    with pytest.raises(measure.MeasureError):
        model.noise_groups({"onoise_n.xdut.xcore.xm99_0.nsg13_lv_nmos": 1.0}, groups)


def test_core_gets_dp_as_a_port():
    text = model.core_with_dp((CASES / "model_core.spice").read_text())
    assert ".subckt core x y dn bcgn bcgp bff bcsn bcsp bcombn bcombp vdd vss dp" in text
    with pytest.raises(search.BenchError):
        model.core_with_dp("* nothing here\n")


def test_probe_top_cuts_l1_from_x():
    top = model.probe_top((Path(__file__).resolve().parents[1] / "ip" / "frovane.spice").read_text())
    assert "XL1 pin xin coil" in top and " dp core" in top and ".subckt frovane_probe" in top
    with pytest.raises(search.BenchError):
        model.probe_top("* no top level\n")


def test_least_gm3_step_in_both_orders():
    assert model.least_step_pct([20e-3, 21e-3, 22.05e-3]) == pytest.approx(5.0)
    assert model.least_step_pct([20e-3, 21e-3, 21.21e-3]) == pytest.approx(1.0)
    # a falling step reads negative
    assert model.least_step_pct([20e-3, 19e-3, 21e-3]) == pytest.approx(-5.0)
    with pytest.raises(measure.MeasureError):
        model.least_step_pct([20e-3])
