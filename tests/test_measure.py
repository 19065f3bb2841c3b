"""Tests of the bench post-processing in benches/measure.py."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from figure_cli import run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "measure.py"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402

BOLTZMANN = 1.380649e-23


# Files and runs

def write_wrdata(path, columns):
    """Write columns in the layout of wrdata with wr_singlescale and wr_vecnames."""
    names, values = [], []
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_ngspice(deck, folder):
    """Run a deck of tests/cases in folder; return the wrdata file it wrote."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    result = subprocess.run([ngspice, "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    output = folder / deck.replace(".cir", ".txt")
    assert output.is_file(), result.stdout + result.stderr
    return output


def run_cli(*arguments):
    return run_script(SCRIPT, *arguments)


def sweep(low=1e8, high=2e10, count=200):
    return np.geomspace(low, high, count)


# File reading

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency       inoise_spectrum\n", "no data"),
    (" 1.0e9 1.0e-9\n", "wr_vecnames"),
    (" frequency       inoise_spectrum\n 1.0e9 1.0e-9\n 2.0e9 ###\n", "not a row of numbers"),
    (" frequency       inoise_spectrum\n 1.0e9 1.0e-9\n 2.0e9\n", "columns"),
    (" frequency       inoise_spectrum\n 1.0e9 1.0e-9\n 2.0e9 nan\n", "not finite"),
    (" frequency S_1_1 S_1_1 frequency S_2_1 S_2_1\n 1e9 0 0 1e9 0 0\n", "wr_singlescale"),
])
def test_bad_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(path)


def test_cli_fails_on_missing_and_garbled_files(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_bytes(b"\x00\xff\x13 time v(out)\n\x07\x08\n")
    for arguments in (["twotone", tmp_path / "missing.txt"], ["twotone", garbled]):
        code, figures, error = run_cli(*arguments, "--f1", 2.35e9, "--f2", 2.45e9, "--pin", -30)
        assert code != 0 and not figures and "measure:" in error


# S-parameters

def test_matched_attenuator(tmp_path):
    frequency = sweep()
    zero, half = np.zeros(frequency.size, complex), np.full(frequency.size, 0.5 + 0j)
    path = write_wrdata(tmp_path / "sparam.txt",
                        {"frequency": frequency, "S_1_1": zero, "S_2_1": half, "S_1_2": half, "S_2_2": zero})
    figures = measure.measure_sparam(path)
    assert figures["gain_min_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-200)
    assert figures["mu_min"] == pytest.approx(4.0)


def test_one_way_amplifier(tmp_path):
    # mu = 0.91 / (|-0.2 - (-0.26j)(-0.3j)| + 0.2) = 0.91 / 0.322 by hand. Swapping S11 with
    # S22 gives 2.143, a sign error in delta 2.059, a missing conjugate 1.904.
    frequency = sweep()
    constant = {"S_1_1": 0.3j, "S_2_1": 4, "S_1_2": 0.05j, "S_2_2": -0.2}
    columns = {name: np.full(frequency.size, value, complex) for name, value in constant.items()}
    path = write_wrdata(tmp_path / "sparam.txt", {"frequency": frequency, **columns})
    figures = measure.measure_sparam(path)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(4), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert figures["mu_min"] == pytest.approx(0.91 / 0.322, rel=1e-6)


def network(frequency):
    """S-parameters of tests/cases/sp_network.cir by its chain matrix."""
    omega = 2 * np.pi * frequency
    one, nil = np.ones_like(omega, complex), np.zeros_like(omega, complex)
    shunt_in = np.array([[one, nil], [one / 100, one]])
    series = np.array([[one, 30 + 1j * omega * 2e-9], [nil, one]])
    shunt_out = np.array([[one, nil], [1j * omega * 0.5e-12 + 1 / 200, one]])
    (a, b), (c, d) = np.einsum("ijf,jkf,klf->ilf", shunt_in, series, shunt_out)
    denominator = a + b / 50 + c * 50 + d
    return ((a + b / 50 - c * 50 - d) / denominator, 2 / denominator,
            2 * (a * d - b * c) / denominator, (-a + b / 50 - c * 50 + d) / denominator)


def edwards_sinsky(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def test_ngspice_network_against_analysis(tmp_path):
    path = run_ngspice("sp_network.cir", tmp_path)
    vectors = measure.read_wrdata(path)
    expected = network(vectors["frequency"])
    for name, parameter in zip(("s_1_1", "s_2_1", "s_1_2", "s_2_2"), expected):
        assert np.allclose(vectors[name], parameter, atol=1e-6), name

    # Dense analytic answer; the asymmetry makes a swapped port or a sign error visible
    s11, s21, s12, s22 = network(np.linspace(1e9, 5e9, 2001))
    mu = edwards_sinsky(*network(np.geomspace(1e8, 2e10, 4001))).min()
    mu_swapped = edwards_sinsky(*network(np.geomspace(1e8, 2e10, 4001))[::-1]).min()
    assert abs(mu - mu_swapped) > 0.05 and abs(np.log10(abs(s11).max() / abs(s22).max())) > 0.05

    figures = measure.measure_sparam(path)
    assert figures["gain_min_db"] == pytest.approx(20 * np.log10(abs(s21)).min(), abs=0.005)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(abs(s11)).max(), abs=0.005)
    assert figures["mu_min"] == pytest.approx(mu, rel=1e-3)


def test_sweep_must_cover_band(tmp_path):
    frequency = sweep(1e8, 1e10)
    ones = np.ones(frequency.size, complex)
    path = write_wrdata(tmp_path / "sparam.txt",
                        {"frequency": frequency, "S_1_1": ones / 4, "S_2_1": ones, "S_1_2": ones / 9, "S_2_2": ones / 5})
    with pytest.raises(measure.MeasureError, match="does not cover the stability band"):
        measure.measure_sparam(path)


# Noise figure

@pytest.mark.parametrize("temperature, expected", [(290, 3.0103), (378, 10 * math.log10(1 + 378 / 290))])
def test_noise_figure_of_a_resistor(temperature, expected):
    frequency = sweep()
    inoise = np.full(frequency.size, math.sqrt(4 * BOLTZMANN * temperature * 50))
    figures = measure.noise_figures(frequency, inoise, points={"nf_2g4_db": 2.4e9})
    assert figures["nf_max_db"] == pytest.approx(expected, abs=1e-4)
    assert figures["nf_2g4_db"] == pytest.approx(expected, abs=1e-4)


def test_noise_figure_band_and_spot():
    # A noise figure rising 1 dB per GHz reads 6 dB at 5 GHz and 3.4 dB at 2.4 GHz
    frequency = np.arange(1, 13) * 0.5e9
    figure = 1 + frequency / 1e9
    inoise = np.sqrt((10 ** (figure / 10) - 1) * 4 * BOLTZMANN * 290 * 50)
    figures = measure.noise_figures(frequency, inoise, points={"nf_2g4_db": 2.4e9})
    assert figures == pytest.approx({"nf_max_db": 6.0, "nf_2g4_db": 3.4})


def test_ngspice_hot_resistor_reads_against_290_kelvin(tmp_path):
    path = run_ngspice("nf_resistor.cir", tmp_path)
    code, figures, error = run_cli("nf", path, "--at", 2.4e9)
    assert code == 0, error
    expected = 10 * math.log10(1 + 378.15 / 290)
    assert figures == pytest.approx({"nf_max_db": expected, "nf_2g4_db": expected}, abs=1e-3)


# Two tones

F1, F2, PIN = 2.35e9, 2.45e9, -30.0


def two_tones(a1, a2, a3, duration=40e-9, spurs=()):
    time = np.arange(round(duration / 5e-12) + 1) * 5e-12
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (PIN / 10))
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    y = a1 * x + a2 * x ** 2 + a3 * x ** 3
    for frequency in spurs:
        y += 0.05 * np.sin(2 * np.pi * frequency * time)
    return time, y


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


@pytest.mark.parametrize("spurs", [(), (2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.6e9, 4.7e9, 4.75e9, 4.85e9)])
def test_polynomial_intercepts(spurs):
    # Spurs on every neighbouring grid bin and at 2*f1 must not move the result
    a1, a2, a3 = 10.0, 10 / math.sqrt(10), -40 / 3
    figures = measure.two_tone_figures(*two_tones(a1, a2, a3, spurs=spurs), F1, F2, PIN)
    assert figures["iip3_dbm"] == pytest.approx(dbm(math.sqrt(4 / 3 * abs(a1 / a3))), abs=0.01)
    assert figures["iip2_dbm"] == pytest.approx(dbm(a1 / a2), abs=0.01)


def test_ngspice_two_tones(tmp_path):
    path = run_ngspice("twotone_cubic.cir", tmp_path)
    code, figures, error = run_cli("twotone", path, "--f1", F1, "--f2", F2, "--pin", PIN, "--rload", 50)
    assert code == 0, error
    assert figures["iip3_dbm"] == pytest.approx(dbm(math.sqrt(4 / 3 * 10 / 3)), abs=0.01)
    assert figures["iip2_dbm"] == pytest.approx(dbm(10 / 2), abs=0.01)
    assert figures["pout_dbm"] == pytest.approx(dbm(0.1), abs=0.01)


def test_record_shorter_than_a_grid_period_fails():
    with pytest.raises(measure.MeasureError, match="shorter than one 20 ns period"):
        measure.two_tone_figures(*two_tones(10, 1, -1, duration=15e-9), F1, F2, PIN)


# Settling

def test_exponential_settles_at_tau_ln_100():
    time = np.linspace(0, 2e-6, 200001)
    start, tau = 100e-9, 40e-9
    rising = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    figures = measure.settle_figures(time, {"v(bias)": 1.2 * rising}, start)
    assert figures["settle_ns"] == pytest.approx(40 * math.log(100), rel=1e-4)


def test_overshoot_settles_from_above():
    time = np.linspace(0, 2e-6, 200001)
    start, tau = 100e-9, 50e-9
    overshoot = np.where(time > start, 0.6 * (1 + 0.5 * np.exp(-(time - start) / tau)), 0.0)
    figures = measure.settle_figures(time, {"v(bias)": overshoot}, start)
    assert figures["settle_ns"] == pytest.approx(50 * math.log(50), rel=1e-4)


def test_slowest_signal_wins_in_either_order(tmp_path):
    time = np.linspace(0, 3e-6, 30001)
    fast = 0.8 * (1 - np.exp(-time / 30e-9))
    slow = -2e-3 * (1 - np.exp(-time / 200e-9))
    for order in ({"v(bias)": fast, "i(vdd)": slow}, {"i(vdd)": slow, "v(bias)": fast}):
        path = write_wrdata(tmp_path / "settle.txt", {"time": time, **order})
        code, figures, error = run_cli("settle", path, "--start", 0)
        assert code == 0, error
        assert figures["settle_ns"] == pytest.approx(200 * math.log(100), rel=1e-3)


def test_ramp_that_never_settles_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.settle_figures(time, {"v(bias)": time * 1e6}, 0.0)


def test_tone_gain_from_swing():
    # 20 mV EMF peak, matched input at 10 mV; 100 mV peak-to-peak out is 50 mV peak: 5 times, 13.98 dB
    assert measure.tone_gain_db(0.1, 0.02) == pytest.approx(20 * math.log10(5), abs=1e-9)
    assert measure.tone_gain_db(0.02, 0.02) == pytest.approx(0.0, abs=1e-9)


def test_tone_gain_refuses_a_missing_swing():
    for swing in (0.0, -0.1, float("nan"), None):
        with pytest.raises(measure.MeasureError):
            measure.tone_gain_db(swing, 0.02)


def test_lowest_noise_code_in_either_order():
    falling = {code: 6.0 - 0.1 * code for code in range(16)}
    rising = {code: 4.0 + 0.1 * code for code in range(16)}
    inside = {code: 5.0 + 0.01 * (code - 9) ** 2 for code in range(16)}
    assert measure.lowest_noise_code(falling) == 15
    assert measure.lowest_noise_code(rising) == 0
    assert measure.lowest_noise_code(inside) == 9
    assert measure.lowest_noise_code(dict(reversed(list(inside.items())))) == 9


def test_lowest_noise_code_refuses_garbage():
    with pytest.raises(measure.MeasureError):
        measure.lowest_noise_code({})
    with pytest.raises(measure.MeasureError):
        measure.lowest_noise_code({0: 5.0, 1: float("nan")})


def test_balance_counts_each_fall(tmp_path):
    codes = np.arange(16)
    rising = 0.02 * codes
    path = write_wrdata(tmp_path / "balance.txt", {"code": codes, "ratio": rising})
    code, figures, error = run_cli("balance", path)
    assert code == 0, error
    assert figures == {"balance_reversals": 0, "balance_span_db": pytest.approx(0.30),
                       "balance_step_min_db": pytest.approx(0.02)}

    dipped = rising.copy()
    dipped[9] = dipped[7]
    assert measure.balance_figures(codes, dipped)["balance_reversals"] == 1
    falling = rising[::-1]
    assert measure.balance_figures(codes, falling) == {"balance_reversals": 15, "balance_span_db": pytest.approx(-0.30),
                                                       "balance_step_min_db": pytest.approx(-0.02)}


def test_balance_refuses_bad_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.balance_figures([0], [0.1])
    with pytest.raises(measure.MeasureError):
        measure.balance_figures([0, 1, 2], [0.1, float("nan"), 0.2])
    with pytest.raises(measure.MeasureError):
        measure.balance_figures([0, 2, 1], [0.1, 0.2, 0.3])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("code ratio\n0 0.1\n1 x\n")
    assert run_cli("balance", garbled)[0] != 0
    assert run_cli("balance", tmp_path / "missing.txt")[0] != 0


def two_pole_loop(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_loop_margin_of_one_and_two_poles(tmp_path):
    frequency = np.geomspace(1e3, 1e10, 400)
    single = 100 / (1 + 1j * frequency / 1e5)
    path = write_wrdata(tmp_path / "loop.txt", {"frequency": frequency, "loop_gain": single})
    code, figures, error = run_cli("loop", path)
    assert code == 0, error
    assert figures["pm_deg"] == pytest.approx(90.6, abs=0.3)
    assert figures["unity_mhz"] == pytest.approx(10.0, rel=0.02)
    assert figures["dc_gain_db"] == pytest.approx(40.0, abs=0.01)
    # two poles with the second at the single-pole crossing: 45 degrees less, less a little for the lower crossing
    figures = measure.loop_figures(frequency, two_pole_loop(frequency, 100, 1e5, 1e7))
    assert 45 < figures["pm_deg"] < 55


def test_loop_margin_refuses_a_loop_without_crossing(tmp_path):
    frequency = np.geomspace(1e3, 1e10, 100)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(frequency, 0.5 / (1 + 1j * frequency / 1e5))
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(frequency, 100 * np.ones_like(frequency, dtype=complex))
    garbled = tmp_path / "loop.txt"
    garbled.write_text("frequency loop_gain loop_gain\n1e3 1 0\n2e3 nan 0\n")
    assert run_cli("loop", garbled)[0] != 0


def test_balance_least_step_in_either_order():
    codes = np.arange(16)
    rising = 0.2 * codes
    rising[5:] += 0.1
    assert measure.balance_figures(codes, rising)["balance_step_min_db"] == pytest.approx(0.2)
    steps = np.full(15, 0.3)
    steps[3], steps[11] = 0.12, -0.05
    for order in (steps, steps[::-1]):
        ratio = np.concatenate([[0.0], np.cumsum(order)])
        assert measure.balance_figures(codes, ratio)["balance_step_min_db"] == pytest.approx(-0.05)
    assert measure.balance_figures(codes, -rising)["balance_step_min_db"] == pytest.approx(-0.3)


def test_balance_least_step_from_the_file(tmp_path):
    codes = np.arange(16)
    ratio = 0.25 * codes
    ratio[9] -= 0.4
    path = write_wrdata(tmp_path / "balance.txt", {"code": codes, "ratio": ratio})
    code, figures, error = run_cli("balance", path)
    assert code == 0, error
    assert figures["balance_step_min_db"] == pytest.approx(-0.15)
    assert figures["balance_reversals"] == 1


# Trim screen and the search record

def test_a_failed_search_is_not_trimmed():
    assert not measure.trimmed({"done": 1, "fail": 1, "code": 15})
    assert not measure.trimmed({"done": 0, "fail": 0, "code": 8})
    assert measure.trimmed({"done": 1, "fail": 0, "code": 7})


def test_trim_screen_refuses_missing_flags():
    for result in ({"done": 1}, {"done": 1, "fail": None}, {"done": float("nan"), "fail": 0}, {"done": 0.5, "fail": 0}):
        with pytest.raises(measure.MeasureError):
            measure.trimmed(result)


def test_strobes_in_millivolts():
    raw = {f"search_strobe{index}": f"{index * 1e-3 - 2.5e-3:.4e}" for index in range(1, 6)}
    figures = measure.strobe_figures(raw, required=True)
    assert figures == pytest.approx({"strobe1_mv": -1.5, "strobe2_mv": -0.5, "strobe3_mv": 0.5,
                                     "strobe4_mv": 1.5, "strobe5_mv": 2.5})


def test_missing_strobe_prints_nothing_or_fails():
    raw = {f"search_strobe{index}": "1e-3" for index in range(1, 5)}
    assert "strobe5_mv" not in measure.strobe_figures(raw, required=False)
    with pytest.raises(measure.MeasureError, match="strobe 5"):
        measure.strobe_figures(raw, required=True)
    with pytest.raises(measure.MeasureError):
        measure.strobe_figures({**raw, "search_strobe5": "1e-3x"}, required=False)


# Cancellation weights

def weight_values(**changes):
    values = {"vdd_v": 1.2, "dn_v": 1.0, "dp_v": 0.3, "y_v": 0.6, "pair_n_a": 250e-6, "pair_p_a": -300e-6,
              "gm_pair_n": 4e-3, "gmb_pair_n": 0.5e-3, "gm_pair_p": 3e-3, "gm_comb_n": 3e-3, "gm_comb_p": 2e-3,
              "gm_cs": 30e-3, "comb_n_a": 0.5e-3, "comb_p_a": -0.4e-3, "loop_a": -20e-6}
    values.update(changes)
    return values


def test_weights_by_hand():
    # RDn = 0.2 V / 250 uA = 800 ohm and RDp = 0.3 V / 300 uA = 1000 ohm, so wn·RDn = 2.4 and wp·RDp = 2.0
    figures = measure.weight_figures(weight_values(), 3 - 0.5j, 2.5 + 0.2j)
    assert figures["rdn_ohm"] == pytest.approx(800)
    assert figures["rdp_ohm"] == pytest.approx(1000)
    assert figures["wn_rdn"] == pytest.approx(2.4)
    assert figures["wp_rdp"] == pytest.approx(2.0)
    assert figures["gm3_rs"] == pytest.approx(1.5)
    assert figures["weight_mismatch_pct"] == pytest.approx(100 * 0.4 / 2.2)
    # in-phase parts only: 4 * 3 + 0.5 + 3 * 2.5 mS
    assert figures["gin_ms"] == pytest.approx(20.0)
    assert figures["pair_p_ua"] == pytest.approx(300)
    assert figures["loop_p_ua"] == pytest.approx(20)
    assert figures["y_offset_mv"] == pytest.approx(0.0, abs=1e-9)


def test_y_offset_sign():
    assert measure.weight_figures(weight_values(y_v=0.85), 2 + 0j, 2 + 0j)["y_offset_mv"] == pytest.approx(250)
    assert measure.weight_figures(weight_values(y_v=0.5), 2 + 0j, 2 + 0j)["y_offset_mv"] == pytest.approx(-100)


def test_weight_mismatch_in_either_order():
    one = measure.weight_figures(weight_values(), 2 + 0j, 2 + 0j)
    swapped = measure.weight_figures(weight_values(gm_comb_n=2.5e-3, gm_comb_p=2.4e-3), 2 + 0j, 2 + 0j)
    assert swapped["wn_rdn"] == pytest.approx(2.0) and swapped["wp_rdp"] == pytest.approx(2.4)
    assert swapped["weight_mismatch_pct"] == pytest.approx(one["weight_mismatch_pct"])


def test_weights_refuse_bad_input(tmp_path):
    with pytest.raises(measure.MeasureError, match="gm_cs"):
        values = weight_values()
        del values["gm_cs"]
        measure.weight_figures(values, 2 + 0j, 2 + 0j)
    with pytest.raises(measure.MeasureError):
        measure.weight_figures(weight_values(pair_n_a=0.0), 2 + 0j, 2 + 0j)
    with pytest.raises(measure.MeasureError):
        measure.weight_figures(weight_values(dn_v=1.3), 2 + 0j, 2 + 0j)
    with pytest.raises(measure.MeasureError):
        measure.weight_figures(weight_values(), 2.0, 2 + 0j)
    columns = {"frequency": [1e9], **{name: [value] for name, value in weight_values().items()},
               "drive_n": [3 - 0.5j]}
    path = write_wrdata(tmp_path / "weights.txt", columns)
    with pytest.raises(measure.MeasureError, match="drive_p"):
        measure.measure_weights(path)


def test_weights_from_the_file(tmp_path):
    columns = {"frequency": [1e9], **{name: [value] for name, value in weight_values().items()},
               "drive_n": [3 - 0.5j], "drive_p": [2.5 + 0.2j]}
    path = write_wrdata(tmp_path / "weights.txt", columns)
    assert measure.measure_weights(path)["gin_ms"] == pytest.approx(20.0)


# Code isolation

def code_values(**changes):
    values = {"pair_n_a": 250e-6, "pair_p_a": -250e-6, "comb_n_a": 0.5e-3, "comb_p_a": -0.4e-3, "y_v": 0.6, "cs_a": 2e-3}
    values.update(changes)
    return values


def test_code_changes_by_hand():
    high = code_values(pair_n_a=252.5e-6, comb_n_a=0.49e-3, comb_p_a=-0.412e-3, y_v=0.585, cs_a=3.6e-3)
    figures = measure.code_figures(code_values(), high)
    assert figures["pair_n_change_pct"] == pytest.approx(1.0)
    assert figures["comb_n_change_pct"] == pytest.approx(-2.0)
    assert figures["comb_p_change_pct"] == pytest.approx(3.0)
    assert figures["code_current_change_pct"] == pytest.approx(3.0)
    assert figures["y_dc_change_mv"] == pytest.approx(-15.0)
    assert figures["cs_ma_code0"] == pytest.approx(2.0)
    assert figures["cs_ma_code15"] == pytest.approx(3.6)


def test_largest_code_change_in_either_order_and_sign():
    a = code_values(comb_n_a=0.485e-3, comb_p_a=-0.404e-3)
    b = code_values(comb_n_a=0.505e-3, comb_p_a=-0.388e-3)
    assert measure.code_figures(code_values(), a)["code_current_change_pct"] == pytest.approx(3.0)
    assert measure.code_figures(code_values(), b)["code_current_change_pct"] == pytest.approx(3.0)


def test_codes_refuse_bad_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.code_figures(code_values(comb_p_a=0.0), code_values())
    with pytest.raises(measure.MeasureError):
        measure.code_figures(code_values(), code_values(y_v=float("nan")))
    columns = {"code": [0, 15], **{name: [value, value] for name, value in code_values().items()}}
    path = write_wrdata(tmp_path / "codes.txt", columns)
    code, figures, error = run_cli("codes", path)
    assert code == 0 and figures["code_current_change_pct"] == 0, error
    del columns["cs_a"]
    write_wrdata(path, columns)
    assert run_cli("codes", path)[0] != 0
    write_wrdata(path, {"code": [15, 0], **{name: [value, value] for name, value in code_values().items()}})
    assert run_cli("codes", path)[0] != 0


def test_positive_feedback_has_no_margin():
    frequency = np.geomspace(1e3, 1e10, 400)
    for lag in (1e7, -1e7):
        # -100 with a small lead or lag: the phase starts just below or above 180 degrees
        loop = -100 / (1 + 1j * frequency / 1e5) * np.exp(-1j * frequency / lag)
        assert measure.loop_figures(frequency, loop)["pm_deg"] <= 0
