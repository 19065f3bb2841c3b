#!/usr/bin/env python3
"""Figures of the Frovane benches from the files their ngspice decks write."""

# Every deck writes its file after these lines, so the file has one header line of
# vector names, the scale in the first column only, and each complex vector as two
# columns (real, imaginary) under the same name:
#   set num_threads=1
#   set wr_singlescale
#   set wr_vecnames
#
# sparam:  sp dec 100 100meg 21g
#          wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
# A dec sweep ends on its last grid point below the stop (19.95 GHz for a 20g stop),
# so the sweep is run past 20 GHz.
#
# nf:      noise v(out) Vsource dec 100 100meg 10g
#          setplot noise1
#          wrdata noise.txt inoise_spectrum
# The source and load resistors carry noisy=0, so inoise_spectrum is the amplifier's
# own noise referred to the source EMF.
#
# twotone: tran 5p 60n 20n 1p
#          linearize v(out)
#          wrdata twotone.txt v(out)
# linearize interpolates linearly between the simulator's own time points, so the
# step is capped at 1p. With a 5p cap IIP3 reads about 0.02 dB high.
#
# loop:    ac dec 20 1k 10g with the loop broken, loop_gain as the complex return ratio
#          wrdata loop.txt loop_gain
#
# balance: per code, ac at 2.4 GHz and the tap ratio in dB, kept in the op plot
#          setscale code
#          wrdata balance.txt ratio
#
# weights: op values at the reset code copied into a one-point ac plot at 1 GHz,
#          with the pair's gate drives as complex ratios to v(x)
#          wrdata weights.txt vdd_v dn_v dp_v ... drive_n drive_p
#
# codes:   op at codes 0 and 15, kept in the first op plot
#          setscale code
#          wrdata codes.txt pair_n_a pair_p_a comb_n_a comb_p_a y_v cs_a
#
# settle:  tran 0.1n 2u
#          wrdata settle.txt v(bias) i(vsupply)

import argparse
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
MAGNITUDE_FLOOR = 1e-10
POWER_FLOOR = 1e-30
COVER_TOLERANCE = 1e-6


class MeasureError(Exception):
    pass


# wrdata files

def read_wrdata(path):
    """Vectors of a wrdata file by lower-case name, the scale first."""
    try:
        with open(path, errors="replace") as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read the file ({error.strerror})") from None
    if not lines:
        raise MeasureError("the file is empty")

    _, header = lines[0]
    if is_number(header[0]):
        raise MeasureError("no header of vector names (the deck must set wr_vecnames)")
    if len(lines) < 2:
        raise MeasureError("the file has a header but no data")

    values = np.empty((len(lines) - 1, len(header)))
    for row, (number, tokens) in enumerate(lines[1:]):
        if len(tokens) != len(header):
            raise MeasureError(f"line {number} has {len(tokens)} columns where the header has {len(header)}")
        if not all(is_number(token) for token in tokens):
            raise MeasureError(f"line {number} is not a row of numbers: {' '.join(tokens)[:80]}")
        values[row] = [float(token) for token in tokens]
        if not np.isfinite(values[row]).all():
            raise MeasureError(f"line {number} holds a value that is not finite")

    # Two adjacent columns of one name are the real and imaginary parts
    names = [name.lower() for name in header]
    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise MeasureError(f"{name} appears twice in the header (the deck must set wr_singlescale)")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = values[:, column] + 1j * values[:, column + 1]
            column += 2
        else:
            vectors[name] = values[:, column]
            column += 1
    return vectors


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def scale(vectors, name):
    first = next(iter(vectors))
    if first != name:
        raise MeasureError(f"the first column is {first}, where {name} was expected")
    return vector(vectors, name, complex_valued=False)


def vector(vectors, name, complex_valued):
    if name not in vectors:
        raise MeasureError(f"no vector {name} in the file (it holds {', '.join(vectors)})")
    values = vectors[name]
    if np.iscomplexobj(values) != complex_valued:
        raise MeasureError(f"{name} should be {'complex' if complex_valued else 'real'}")
    return values


# Sweeps and bands

def check_sweep(frequency):
    if frequency.size < 2 or (np.diff(frequency) <= 0).any():
        raise MeasureError("the frequency sweep needs at least two points in increasing order")


def check_covered(frequency, low, high, what):
    if not 0 < low <= high:
        raise MeasureError(f"the {what} band {low:.6g} to {high:.6g} Hz is not a band")
    if low < frequency[0] * (1 - COVER_TOLERANCE) or high > frequency[-1] * (1 + COVER_TOLERANCE):
        wanted = f"{low:.6g} Hz for {what}" if low == high else f"the {what} band {low:.6g} to {high:.6g} Hz"
        raise MeasureError(f"the sweep from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover {wanted}")


def over_band(frequency, values, low, high, what):
    """Values at every swept point inside the band and, interpolated, at its two edges."""
    check_covered(frequency, low, high, what)
    inside = (frequency > low) & (frequency < high)
    edges = np.interp([low, high], frequency, values)
    return np.concatenate([edges, values[inside]])


def decibels(magnitude):
    # An ideal match would be minus infinity, so magnitudes below -200 dB read as -200 dB
    return 20 * np.log10(np.maximum(np.abs(magnitude), MAGNITUDE_FLOOR))


# S-parameters

def stability_mu(s11, s21, s12, s22):
    """Edwards-Sinsky mu of the input side."""
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    return (1 - np.abs(s11) ** 2) / np.maximum(denominator, 1e-12)


def sparam_figures(frequency, s11, s21, s12, s22, band=(1e9, 5e9), stability_band=(1e8, 2e10)):
    check_sweep(frequency)
    gain = over_band(frequency, decibels(s21), *band, "gain")
    match = over_band(frequency, decibels(s11), *band, "match")
    mu = over_band(frequency, stability_mu(s11, s21, s12, s22), *stability_band, "stability")
    return {"gain_min_db": gain.min(), "s11_max_db": match.max(), "mu_min": mu.min()}


def measure_sparam(path, band=(1e9, 5e9), stability_band=(1e8, 2e10)):
    vectors = read_wrdata(path)
    frequency = scale(vectors, "frequency")
    parameters = [vector(vectors, name, complex_valued=True) for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")]
    return sparam_figures(frequency, *parameters, band, stability_band)


# Noise figure

def noise_figure_db(inoise, resistance=50.0):
    # The standard 290 K reference at every corner, never the simulation temperature
    return 10 * np.log10(1 + inoise ** 2 / (4 * BOLTZMANN * REFERENCE_TEMPERATURE * resistance))


def noise_figures(frequency, inoise, band=(1e9, 5e9), points=None, resistance=50.0):
    """Greatest noise figure over the band and the noise figure at each named frequency."""
    check_sweep(frequency)
    if (inoise < 0).any():
        raise MeasureError("the input noise density has negative values")
    figure = noise_figure_db(inoise, resistance)
    figures = {"nf_max_db": over_band(frequency, figure, *band, "noise").max()}
    for name, point in (points or {}).items():
        check_covered(frequency, point, point, name)
        figures[name] = float(np.interp(point, frequency, figure))
    return figures


def point_name(frequency):
    """Figure name of a spot noise figure, nf_2g4_db at 2.4 GHz."""
    gigahertz = f"{frequency / 1e9:g}"
    if "e" in gigahertz:
        raise MeasureError(f"{frequency:g} Hz has no short name, give one with --name")
    whole, _, fraction = gigahertz.partition(".")
    return f"nf_{whole}g{fraction}_db"


def measure_noise(path, band=(1e9, 5e9), points=None, resistance=50.0):
    vectors = read_wrdata(path)
    frequency = scale(vectors, "frequency")
    inoise = vector(vectors, "inoise_spectrum", complex_valued=False)
    return noise_figures(frequency, inoise, band, points, resistance)


# Two tones

def tone_grid(f1, f2):
    """Spacing of the grid that holds both tones and every product, in hertz."""
    hertz = [round(f1), round(f2)]
    if abs(f1 - hertz[0]) > 1e-3 or abs(f2 - hertz[1]) > 1e-3:
        raise MeasureError("the tone frequencies must be whole hertz")
    if not 0 < hertz[0] < hertz[1] < 2 * hertz[0]:
        raise MeasureError("the tones must satisfy 0 < f1 < f2 < 2*f1")
    return math.gcd(*hertz)


def two_tone_figures(time, voltage, f1, f2, pin_dbm, rload=50.0):
    """IIP3 and IIP2 from the output voltage of a two-tone transient.

    pin_dbm is the available power of each tone at the input.
    """
    if time.size < 2 or (np.diff(time) < 0).any():
        raise MeasureError("the time points must increase")
    if rload <= 0:
        raise MeasureError("the load resistance must be positive")
    grid = tone_grid(f1, f2)
    period = 1 / grid
    span = time[-1] - time[0]
    periods = math.floor(span / period * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(
            f"the record spans {span * 1e9:.4g} ns, shorter than one {period * 1e9:.4g} ns "
            f"period of the {grid / 1e6:g} MHz tone grid")

    # Whole periods at the end of the record, resampled on a uniform grid
    window = periods * period
    count = round(window / np.median(np.diff(time)))
    highest = max(f1 + f2, 2 * f2 - f1)
    if highest * window >= count / 2:
        raise MeasureError(f"the time step is too coarse to resolve {highest / 1e9:g} GHz")
    sample_time = time[-1] - window + np.arange(count) * (window / count)
    samples = np.interp(sample_time, time, voltage)

    # Rectangular window: the record holds whole periods of every tone and product,
    # so each falls exactly on a bin and nothing leaks.
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / count

    def power_dbm(frequency):
        index = round(frequency) // grid * periods
        power = amplitude[index] ** 2 / (2 * rload)
        return 10 * math.log10(max(power, POWER_FLOOR) / 1e-3)

    # Means in decibels of the two tones and of the two third-order products
    fundamental = (power_dbm(f1) + power_dbm(f2)) / 2
    third = (power_dbm(2 * f1 - f2) + power_dbm(2 * f2 - f1)) / 2
    second = power_dbm(f1 + f2)
    return {
        "iip3_dbm": pin_dbm + (fundamental - third) / 2,
        "iip2_dbm": pin_dbm + (fundamental - second),
        "pout_dbm": fundamental,
        "im3_dbm": third,
        "im2_dbm": second,
    }


def signal_columns(vectors):
    signals = list(vectors.items())[1:]
    if not signals:
        raise MeasureError("the file holds no signal after the time column")
    for name, values in signals:
        if np.iscomplexobj(values):
            raise MeasureError(f"{name} should be real")
    return dict(signals)


def measure_two_tone(path, f1, f2, pin_dbm, rload=50.0):
    vectors = read_wrdata(path)
    time = scale(vectors, "time")
    signals = signal_columns(vectors)
    if len(signals) != 1:
        raise MeasureError(f"expected one output signal, found {', '.join(signals)}")
    (voltage,) = signals.values()
    return two_tone_figures(time, voltage, f1, f2, pin_dbm, rload)


# Settling

def settle_figures(time, signals, start, tolerance=0.01):
    """Time from start after which every signal stays within tolerance of its final value."""
    if time.size < 2 or (np.diff(time) < 0).any() or time[-1] <= time[0]:
        raise MeasureError("the time points must increase")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the ramp start {start:g} s lies outside the record")
    if not 0 < tolerance < 1:
        raise MeasureError("the tolerance must lie between 0 and 1")
    tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
    if tail.sum() < 2:
        raise MeasureError("the last 5 % of the record holds fewer than two points")

    worst = 0.0
    for name, values in signals.items():
        final = np.trapezoid(values[tail], time[tail]) / (time[tail][-1] - time[tail][0])
        band = tolerance * abs(final)
        if band == 0:
            raise MeasureError(f"{name} ends at zero, where a relative band means nothing")
        excess = np.abs(values - final) - band
        if (excess[tail] > 0).any():
            raise MeasureError(
                f"{name} is still outside {tolerance:.3g} of its final value {final:.6g} "
                f"in the last 5 % of the record, so the record is too short")

        # Crossing into the band after the last point outside it
        outside = np.flatnonzero(excess > 0)
        if outside.size:
            index = outside[-1]
            fraction = excess[index] / (excess[index] - excess[index + 1])
            settled = time[index] + fraction * (time[index + 1] - time[index])
            worst = max(worst, settled - start)
    return {"settle_ns": worst * 1e9}


def measure_settle(path, start, tolerance=0.01):
    vectors = read_wrdata(path)
    time = scale(vectors, "time")
    return settle_figures(time, signal_columns(vectors), start, tolerance)


# loop stability

def loop_figures(frequency, loop_gain):
    """Phase margin at the first fall of |T| through 1, with T the return ratio of a negative-feedback loop."""
    magnitude = np.abs(loop_gain)
    check_sweep(frequency)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so the loop never crosses unity from above")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(falls):
        raise MeasureError("the loop gain never falls through 1 inside the sweep")
    index = falls[0]
    # crossing on a log-log interpolation, phase unwrapped from the lowest frequency
    low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    share = low / (low - high)
    crossing = 10 ** (np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index])))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # A loop whose feedback is positive starts near +180 or -180 degrees. It is counted from -180,
    # so its margin reads zero or less instead of near 360.
    if loop_gain[0].real < 0 and phase[0] > 0:
        phase -= 360
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return {"pm_deg": float(180 + phase_at), "unity_mhz": float(crossing / 1e6), "dc_gain_db": float(20 * np.log10(magnitude[0]))}


def measure_loop(path):
    vectors = read_wrdata(path)
    return loop_figures(scale(vectors, "frequency"), vector(vectors, "loop_gain", complex_valued=True))


# detector balance over the code

def balance_figures(codes, ratio_db):
    """Reversals (steps where the y-tap tone falls against the dn tap as the code rises) and the span."""
    codes, ratio_db = np.asarray(codes, dtype=float), np.asarray(ratio_db, dtype=float)
    if len(codes) < 2 or len(codes) != len(ratio_db):
        raise MeasureError("the balance needs a ratio for two or more codes")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(ratio_db))):
        raise MeasureError("the balance holds a value that is not a number")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("the codes must rise through the file")
    steps = np.diff(ratio_db)
    return {"balance_reversals": int(np.sum(steps < 0)), "balance_span_db": float(ratio_db[-1] - ratio_db[0]),
            "balance_step_min_db": float(steps.min())}


def measure_balance(path):
    vectors = read_wrdata(path)
    return balance_figures(scale(vectors, "code"), vector(vectors, "ratio", complex_valued=False))


# cancellation weights at the reset code

WEIGHT_COLUMNS = ("vdd_v", "dn_v", "dp_v", "y_v", "pair_n_a", "pair_p_a", "gm_pair_n", "gmb_pair_n", "gm_pair_p",
                  "gm_comb_n", "gm_comb_p", "gm_cs", "comb_n_a", "comb_p_a", "loop_a")


def weight_figures(values, drive_n, drive_p, rs=50.0):
    """Cancellation products, their mismatch, the drain resistors from the op and the pair's input conductance.

    drive_n and drive_p are v(source) - v(gate) of the pair's nMOS and pMOS over v(x), complex.
    """
    for name in WEIGHT_COLUMNS:
        value = values.get(name)
        if value is None or not math.isfinite(value):
            raise MeasureError(f"the operating point has no value of {name}")
    for name, drive in (("drive_n", drive_n), ("drive_p", drive_p)):
        if not (isinstance(drive, complex) and math.isfinite(abs(drive))):
            raise MeasureError(f"{name} must be a complex number, not {drive!r}")
    pair_n, pair_p = abs(values["pair_n_a"]), abs(values["pair_p_a"])
    if min(pair_n, pair_p) <= 0:
        raise MeasureError("the pair carries no current, so its drain resistors cannot be measured")

    # RDn hangs from the supply to dn and RDp from dp to ground, each carrying its device's current
    rdn = (values["vdd_v"] - values["dn_v"]) / pair_n
    rdp = values["dp_v"] / pair_p
    if min(rdn, rdp) <= 0:
        raise MeasureError(f"a drain resistor reads {min(rdn, rdp):.4g} ohm")
    wn_rdn = values["gm_comb_n"] * rdn
    wp_rdp = values["gm_comb_p"] * rdp
    mean = (wn_rdn + wp_rdp) / 2
    if mean <= 0:
        raise MeasureError("the combiner's weights are not positive")

    # In-phase current that each device of the pair draws from x, with the nMOS body on ground
    gin = values["gm_pair_n"] * drive_n.real + values["gmb_pair_n"] + values["gm_pair_p"] * drive_p.real
    return {
        "rdn_ohm": rdn,
        "rdp_ohm": rdp,
        "wn_rdn": wn_rdn,
        "wp_rdp": wp_rdp,
        "gm3_rs": values["gm_cs"] * rs,
        "weight_mismatch_pct": 100 * abs(wn_rdn - wp_rdp) / mean,
        "gin_ms": gin * 1e3,
        "pair_n_ua": pair_n * 1e6,
        "pair_p_ua": pair_p * 1e6,
        "comb_n_ua": abs(values["comb_n_a"]) * 1e6,
        "comb_p_ua": abs(values["comb_p_a"]) * 1e6,
        "loop_p_ua": abs(values["loop_a"]) * 1e6,
        "y_dc_v": values["y_v"],
        "y_offset_mv": 1e3 * (values["y_v"] - values["vdd_v"] / 2),
    }


def measure_weights(path, rs=50.0):
    vectors = read_wrdata(path)
    frequency = scale(vectors, "frequency")
    if frequency.size != 1:
        raise MeasureError(f"the weights file holds {frequency.size} points where one was expected")
    values = {name: float(vector(vectors, name, complex_valued=False)[0]) for name in WEIGHT_COLUMNS}
    drives = [complex(vector(vectors, name, complex_valued=True)[0]) for name in ("drive_n", "drive_p")]
    return weight_figures(values, *drives, rs)


# code isolation of the CG path

CODE_COLUMNS = ("pair_n_a", "pair_p_a", "comb_n_a", "comb_p_a", "y_v", "cs_a")


def code_figures(low, high):
    """Changes from the lowest to the highest code; low and high map each column to its op value."""
    for code, values in (("low", low), ("high", high)):
        for name in CODE_COLUMNS:
            value = values.get(name)
            if value is None or not math.isfinite(value):
                raise MeasureError(f"the {code} code has no value of {name}")
    changes = {}
    for name, figure in (("pair_n_a", "pair_n_change_pct"), ("pair_p_a", "pair_p_change_pct"),
                         ("comb_n_a", "comb_n_change_pct"), ("comb_p_a", "comb_p_change_pct")):
        if abs(low[name]) <= 0:
            raise MeasureError(f"{name} carries no current at the low code")
        changes[figure] = 100 * (abs(high[name]) - abs(low[name])) / abs(low[name])
    return {
        **changes,
        "code_current_change_pct": max(abs(change) for change in changes.values()),
        "y_dc_change_mv": 1e3 * (high["y_v"] - low["y_v"]),
        "cs_ma_code0": abs(low["cs_a"]) * 1e3,
        "cs_ma_code15": abs(high["cs_a"]) * 1e3,
    }


def measure_codes(path):
    vectors = read_wrdata(path)
    codes = scale(vectors, "code")
    if list(codes) != [0, 15]:
        raise MeasureError(f"the codes file holds codes {list(codes)} where 0 and 15 were expected")
    columns = {name: vector(vectors, name, complex_valued=False) for name in CODE_COLUMNS}
    low = {name: float(values[0]) for name, values in columns.items()}
    high = {name: float(values[1]) for name, values in columns.items()}
    return code_figures(low, high)


# search record and the trim's screen

def trimmed(search_result):
    """True when the search ended with done and without fail, the only case that latches a trim."""
    for name in ("done", "fail"):
        value = search_result.get(name)
        if not isinstance(value, (int, float)) or value not in (0, 1):
            raise MeasureError(f"the search's {name} flag is {value!r}, not 0 or 1")
    return search_result["done"] == 1 and search_result["fail"] == 0


def strobe_figures(raw, required, count=5):
    """Detector difference in mV at each strobe from the search deck's values in volts.

    A strobe that never came prints nothing, and is an error when the search finished.
    """
    figures = {}
    for strobe in range(1, count + 1):
        text = raw.get(f"search_strobe{strobe}")
        if text is None:
            if required:
                raise MeasureError(f"the search finished but strobe {strobe} was not measured")
            continue
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise MeasureError(f"strobe {strobe} reads {text!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"strobe {strobe} reads {text!r}")
        figures[f"strobe{strobe}_mv"] = value * 1e3
    return figures


# tone gain and the trim's reference code

def tone_gain_db(output_peak_to_peak, emf_peak):
    """S21 of a tone from the output swing on the load and the source EMF (a matched input sees half the EMF)."""
    for name, value in (("output swing", output_peak_to_peak), ("source EMF", emf_peak)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"the {name} must be a positive number, not {value!r}")
    return 20 * math.log10((output_peak_to_peak / 2) / (emf_peak / 2))


def lowest_noise_code(noise_by_code):
    """The code of the lowest noise figure; a tie goes to the lower code."""
    if not noise_by_code:
        raise MeasureError("no noise figure was given")
    for code, value in noise_by_code.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"the noise figure at code {code} is not a number")
    return min(sorted(noise_by_code), key=lambda code: noise_by_code[code])


# Command line

def check_finite(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a Frovane bench from its wrdata file.")
    commands = parser.add_subparsers(dest="command", required=True)

    sparam = commands.add_parser("sparam", help="gain, input match and stability from an sp sweep")
    sparam.add_argument("file")
    sparam.add_argument("--band", nargs=2, type=float, default=[1e9, 5e9], metavar=("LOW", "HIGH"))
    sparam.add_argument("--stability-band", nargs=2, type=float, default=[1e8, 2e10], metavar=("LOW", "HIGH"))

    noise = commands.add_parser("nf", help="noise figure from a noise sweep")
    noise.add_argument("file")
    noise.add_argument("--band", nargs=2, type=float, default=[1e9, 5e9], metavar=("LOW", "HIGH"))
    noise.add_argument("--at", type=float, help="also report the noise figure at this frequency")
    noise.add_argument("--name", help="figure name for --at (default from the frequency, nf_2g4_db)")
    noise.add_argument("--rs", type=float, default=50.0, help="source resistance in ohms")

    tones = commands.add_parser("twotone", help="IIP3 and IIP2 from a two-tone transient")
    tones.add_argument("file")
    tones.add_argument("--f1", type=float, required=True)
    tones.add_argument("--f2", type=float, required=True)
    tones.add_argument("--pin", type=float, required=True, help="available power per tone in dBm")
    tones.add_argument("--rload", type=float, default=50.0)

    loop = commands.add_parser("loop", help="phase margin from a broken loop's return ratio")
    loop.add_argument("file")

    balance = commands.add_parser("balance", help="reversals, span and least step of the detector balance over the code")
    balance.add_argument("file")

    codes = commands.add_parser("codes", help="current and DC changes of the CG path from code 0 to code 15")
    codes.add_argument("file")

    settle = commands.add_parser("settle", help="settling time after a supply ramp")
    settle.add_argument("file")
    settle.add_argument("--start", type=float, required=True, help="ramp start in seconds")
    settle.add_argument("--tol", type=float, default=0.01)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "sparam":
            figures = measure_sparam(arguments.file, arguments.band, arguments.stability_band)
        elif arguments.command == "nf":
            points = {}
            if arguments.at is not None:
                points[arguments.name or point_name(arguments.at)] = arguments.at
            figures = measure_noise(arguments.file, arguments.band, points, arguments.rs)
        elif arguments.command == "loop":
            figures = measure_loop(arguments.file)
        elif arguments.command == "balance":
            figures = measure_balance(arguments.file)
        elif arguments.command == "codes":
            figures = measure_codes(arguments.file)
        elif arguments.command == "twotone":
            figures = measure_two_tone(arguments.file, arguments.f1, arguments.f2, arguments.pin, arguments.rload)
        else:
            figures = measure_settle(arguments.file, arguments.start, arguments.tol)
        check_finite(figures)
    except MeasureError as error:
        print(f"measure: {arguments.file}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
