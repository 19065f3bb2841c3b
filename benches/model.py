#!/usr/bin/env python3
"""Block characterisation at one corner, the real-number model built from it, and its gain against the transistors."""

import cmath
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import cs_sweep
import measure
import search

ROOT = search.ROOT
MODEL = ROOT / "model" / "frovane_model.sv"
F_REF = 2.4e9
RESET_CODE = 8
COMPARED_CODES = (0, 8, 15)
CODES = range(16)
RS = 50.0
LINE = re.compile(r"^fig (\S+) (\S+)(?: (\S+))?\s*$", re.M)

# one-tone block runs for the third-order coefficients
TONE_HZ = 500e6
TONE_PERIODS = 3
TONE_STEP = 5e-12
TONE_AMPLITUDE = {"x": 0.02, "dn": 0.05, "dp": 0.05, "y": 0.1}

# detector block run: input amplitudes and settling
DETECTOR_AMPLITUDES = (0.0, 0.02, 0.04)
DETECTOR_TIME = 120e-9


# netlists

def core_with_dp(netlist):
    """The corner's netlist with dp added to the core's ports, so that a probe can reach it."""
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"(?i)^\.subckt\s+core\s", line):
            end = index
            while end + 1 < len(lines) and lines[end + 1].startswith("+"):
                end += 1
            if not re.search(r"(?im)^\S+\s.*\bdp\b", "\n".join(lines[end + 1:])):
                raise search.BenchError("the core netlist has no net dp")
            lines[end] += " dp"
            return "\n".join(lines) + "\n"
    raise search.BenchError("the netlist holds no core subcircuit")


def probe_top(text, sense=True):
    """ip/frovane.spice as frovane_probe: x, y, dn and dp brought out, and L1 cut from x at xin."""
    replaced = [] if sense else [(r"(?im)^Xsense\s.*$", "* sense block left out")]
    replaced += [
        (r"(?im)^\.subckt\s+frovane\s+(.*)$", r".subckt frovane_probe \1 x y dn dp xin"),
        (r"(?im)^(XL1\s+\S+\s+)x(\s)", r"\1xin\2"),
        (r"(?im)^(Xcore\s.*?)\s+core\s*$", r"\1 dp core"),
        (r"(?im)^\.ends\s+frovane\s*$", ".ends frovane_probe"),
    ]
    for pattern, replacement in replaced:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise search.BenchError(f"the top level does not match {pattern!r} once")
    return text


def element_line(text, name):
    match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+([^;\n]*)", text)
    if not match:
        raise search.BenchError(f"the top level has no {name}")
    return match[1].strip()


def deck(title, body, probe=False, sense=True):
    """A deck with the corner's header and netlist, our levels, and the probe copy of the top when asked."""
    if not probe:
        return search.deck(title, body)
    folder, header, netlist_path = search.environment()
    top = folder / ("probe_top.spice" if sense else "probe_top_light.spice")
    (folder / "probe_netlist.spice").write_text(core_with_dp(Path(netlist_path).read_text()))
    top.write_text(probe_top((ROOT / "ip/frovane.spice").read_text(), sense))
    lines = [title, f'.include "{header}"', f'.include "{folder / "probe_netlist.spice"}"',
             f'.include "{ROOT / "ip/sense.spice"}"', f'.include "{top}"']
    return "\n".join(lines) + "\n" + body


# deck bodies

def supply_and_code(code):
    return "Vdd vdd 0 {vdd}\n" + search.code_sources(code) + "\nVaz az 0 0\nVclk clk 0 0\n"


def probe(name, driven, pinned, drive="ac 1", levels=None):
    """One copy of the IP with its driven node on an ideal source and the pinned nodes held at AC ground.

    For AC each node is reached through 1 F, so the operating point is left alone. In a transient
    the current in 1 F is lost in rounding, so there each node sits on a source at its DC level
    (levels). Either way i(Vp...) is the current that the circuit sends into the source.
    """
    nodes = {node: f"{node}_{name}" for node in ("x", "y", "dn", "dp")}
    lines = [f"X{name} rfin_{name} out_{name} code0 code1 code2 code3 az clk cmp_{name} vdd 0 "
             f"{nodes['x']} {nodes['y']} {nodes['dn']} {nodes['dp']} xin_{name} frovane_probe",
             f"Rs_{name} rfin_{name} 0 50", f"RL_{name} out_{name} 0 50", f"Rhold_{name} xin_{name} 0 1e9"]
    for node in [driven] + list(pinned):
        if levels is None:
            source = drive if node == driven else "ac 0"
            lines += [f"Cp_{name}_{node} {nodes[node]} p_{name}_{node} 1", f"Vp_{name}_{node} p_{name}_{node} 0 dc 0 {source}"]
        else:
            level = levels[node]
            source = f"sin({level:.9g} {drive:g} {TONE_HZ:g})" if node == driven else ""
            lines.append(f"Vp_{name}_{node} {nodes[node]} 0 dc {level:.9g} {source}")
    return "\n".join(lines) + "\n"


def echo_complex(label, expression):
    return (f"let value = {expression}\nlet value_re = real(value)\nlet value_im = imag(value)\n"
            f'echo "fig {label} $&value_re $&value_im"\n')


def echo_real(label, expression):
    return f'let value = {expression}\necho "fig {label} $&value"\n'


def code_alters(code):
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise search.BenchError("SIGNOFF_VDD is not set to a number; run this bench through signoff") from None
    return "".join(f"alter vc{bit} dc = {supply * ((code >> bit) & 1):g}\n" for bit in range(4))


def blocks_body(top):
    """Input elements, the core's input admittance, and dn and dp each driven alone, at the reset code."""
    body = supply_and_code(RESET_CODE)
    for name in ("XCdc", "XCin", "XL1"):
        body += f"XE{name[1:]} e_{name} 0 {element_line(top, name)}\nVe_{name} e_{name} 0 dc 0 ac 1\n"
    body += probe("in", "x", [])
    body += probe("dn", "dn", ["x", "dp", "y"])
    body += probe("dp", "dp", ["x", "dn", "y"])
    control = "op\n" + "".join(echo_real(f"dc_{node}", f"v({node}_in)") for node in ("x", "dn", "dp", "y"))
    control += f"ac lin 1 {F_REF:g} {F_REF:g}\n"
    for name in ("XCdc", "XCin", "XL1"):
        control += echo_complex(f"z_{name.lower()}", f"-1/i(ve_{name.lower()})")
    control += echo_complex("y_core", "-i(vp_in_x)")
    control += echo_complex("y_dn", "-i(vp_dn_dn)") + echo_complex("w_n", "i(vp_dn_y)")
    control += echo_complex("t_dn", "v(xdn.xsense.ina)")
    control += echo_complex("y_dp", "-i(vp_dp_dp)") + echo_complex("w_p", "i(vp_dp_y)")
    control += echo_complex("m_np", "i(vp_dp_dn)") + echo_complex("m_pn", "i(vp_dn_dp)")
    return body + f".control\n{control}.endc\n.end\n"


def codes_body():
    """The CS stage from x and the y node from y, dn and dp pinned, at all 16 codes."""
    body = supply_and_code(RESET_CODE)
    body += probe("cs", "x", ["dn", "dp", "y"])
    body += probe("y", "y", ["x", "dn", "dp"])
    control = ""
    for code in CODES:
        control += code_alters(code) + f"op\n" + echo_real(f"dac_{code}", "@n.xcs.xdac.xmd.nsg13_lv_nmos[ids]")
        control += f"ac lin 1 {F_REF:g} {F_REF:g}\n"
        control += echo_complex(f"g_cs_{code}", "i(vp_cs_y)") + echo_complex(f"y_y_{code}", "-i(vp_y_y)")
        if code == RESET_CODE:
            control += echo_complex("g_n", "i(vp_cs_dn)") + echo_complex("g_p", "i(vp_cs_dp)")
            control += echo_complex("k_n", "i(vp_y_dn)") + echo_complex("k_p", "i(vp_y_dp)")
            control += echo_complex("h_buf", "v(out_y)") + echo_complex("t_y", "v(xy.xsense.ty)")
    return body + f".control\n{control}.endc\n.end\n"


def cubic_body(levels):
    """Each stage driven alone by a tone, its output node held at its DC level, at the reset code."""
    body = supply_and_code(RESET_CODE)
    setups = {"x": ["dn", "dp", "y"], "dn": ["x", "dp", "y"], "dp": ["x", "dn", "y"], "y": ["x", "dn", "dp"]}
    for node, pinned in setups.items():
        body += probe(f"t{node}", node, pinned, drive=TONE_AMPLITUDE[node], levels=levels)
    stop = TONE_PERIODS / TONE_HZ
    vectors = ["i(vp_tx_dn)", "i(vp_tx_dp)", "i(vp_tx_y)", "i(vp_tdn_y)", "i(vp_tdp_y)", "v(out_ty)"]
    control = (f"tran {TONE_STEP:g} {stop:g} 0 {TONE_STEP:g}\nlinearize {' '.join(vectors)}\n"
               f"set wr_singlescale\nset wr_vecnames\nwrdata cubic.txt {' '.join(vectors)}\n")
    return body + f".control\n{control}.endc\n.end\n"


def detector_body():
    """The detector alone from an ideal tone source at its input, with the bias block for bdet."""
    body = "Vdd vdd 0 {vdd}\nXbias bcgn bcgp bff bcombn bcombp bbuf bdet iref vdd 0 bias\n"
    for index, amplitude in enumerate(DETECTOR_AMPLITUDES):
        body += f"Vt{index} in{index} 0 dc 0 sin(0 {amplitude} {F_REF:g})\nXdet{index} in{index} out{index} bdet vdd 0 detector\n"
    start = DETECTOR_TIME - 20e-9
    control = f"tran 10p {DETECTOR_TIME:g} 0 10p\n"
    for index in range(len(DETECTOR_AMPLITUDES)):
        control += f"meas tran det{index} avg v(out{index}) from={start:g} to={DETECTOR_TIME:g}\n"
        control += f'echo "fig det_{index} $&det{index}"\n'
    return body + f".control\n{control}.endc\n.end\n"


def transistors_body():
    """The whole IP between 50-ohm ports: S21 at 2.4 GHz at the compared codes, .noise at the reset code."""
    control = "op\n"
    control += echo_real("det_offset", "v(xdut.xsense.outa) - v(xdut.xsense.outb)")
    control += f"noise v(out) Vsource lin 1 {F_REF:g} {F_REF:g} 1\nsetplot noise1\nprint all > noise.txt\n"
    for code in COMPARED_CODES:
        control += code_alters(code) + f"ac lin 1 {F_REF:g} {F_REF:g}\n" + echo_complex(f"s21_{code}", "2*v(out)")
    return search.small_signal_body(RESET_CODE, control)


# figures from the runs

def read_lines(output, deck_name):
    values = {}
    for name, first, second in LINE.findall(output):
        try:
            values[name] = complex(float(first), float(second)) if second else float(first)
        except ValueError:
            raise search.BenchError(f"{deck_name}: line of {name} not read") from None
    return values


def need(values, name, deck_name):
    value = values.get(name)
    if value is None or not math.isfinite(abs(value)):
        raise search.BenchError(f"{deck_name}: no finite value of {name}")
    return value


def admittance_fit(y, frequency=F_REF):
    """Conductance and shunt capacitance of an admittance, G + j 2 pi f C, exact at frequency."""
    return y.real, y.imag / (2 * math.pi * frequency)


def delay_fit(g, sign=1, frequency=F_REF):
    """Size and delay of a transconductance, sign * g * exp(-j 2 pi f tau), exact at frequency.

    The phase is wrapped into (-180, 180] degrees after the sign is taken out, so a lag reads as
    a positive delay.
    """
    phase = cmath.phase(g * sign)
    return abs(g), -phase / (2 * math.pi * frequency)


def series_fit(z, frequency=F_REF, inductive=False):
    """R and C (or R and L) of a series element from its impedance."""
    omega = 2 * math.pi * frequency
    if inductive:
        return z.real, z.imag / omega
    if z.imag >= 0:
        raise measure.MeasureError(f"a capacitor reads inductive ({z.imag:.4g} ohm)")
    return z.real, -1 / (omega * z.imag)


def harmonic(samples, step, frequency, order, periods):
    """Complex amplitude of one harmonic over the last whole periods of uniformly spaced samples."""
    count = int(round(periods / (frequency * step)))
    if count < 16 or count > len(samples):
        raise measure.MeasureError(f"{len(samples)} samples hold fewer than {periods} periods")
    tail = samples[-count:]
    total = sum(value * cmath.exp(-2j * math.pi * order * frequency * step * index) for index, value in enumerate(tail))
    return 2 * total / count


def cubic_ratio(samples, step, frequency, amplitude, periods=2):
    """rho of a stage out = G (v + rho v^3), from its fundamental and third harmonic under a drive A sin(wt).

    The third harmonic over the fundamental, taken back by the fundamental's own phase twice, is
    h = rho A^2 / (4 (1 + 3 rho A^2 / 4)), whatever the stage's delay; the cubic term's share of
    the fundamental is kept, so a 1 % compression does not read as a 1 % error in rho.
    """
    first = harmonic(samples, step, frequency, 1, periods)
    third = harmonic(samples, step, frequency, 3, periods)
    if abs(first) == 0:
        raise measure.MeasureError("the fundamental is zero")
    ratio = (third / first ** 3).real * abs(first) ** 2
    return 4 * ratio / ((1 - 3 * ratio) * amplitude ** 2)


def read_cubic(path):
    vectors = measure.read_wrdata(path)
    time = measure.scale(vectors, "time")
    if time.size < 3:
        raise measure.MeasureError("the tone run holds too few points")
    step = float(time[1] - time[0])
    if abs(step - TONE_STEP) > 0.01 * TONE_STEP:
        raise measure.MeasureError(f"the tone run is sampled at {step:.3g} s, not {TONE_STEP:.3g} s")

    def column(name):
        return [float(value) for value in measure.vector(vectors, name, complex_valued=False)]

    stages = [("rho_cg_n", "i(vp_tx_dn)", "x"), ("rho_cg_p", "i(vp_tx_dp)", "x"), ("rho_cs", "i(vp_tx_y)", "x"),
              ("rho_comb_n", "i(vp_tdn_y)", "dn"), ("rho_comb_p", "i(vp_tdp_y)", "dp"), ("rho_buf", "v(out_ty)", "y")]
    return {name: cubic_ratio(column(vector), step, TONE_HZ, TONE_AMPLITUDE[node]) for name, vector, node in stages}


def detector_gain(values):
    """Square-law gain of the detector, V per V^2 of input amplitude, as a positive number."""
    levels = [need(values, f"det_{index}", "detector") for index in range(len(DETECTOR_AMPLITUDES))]
    gains = [(levels[0] - level) / amplitude ** 2 for level, amplitude in zip(levels[1:], DETECTOR_AMPLITUDES[1:])]
    if min(gains) <= 0:
        raise measure.MeasureError("the detector output does not fall with the tone")
    return sum(gains) / len(gains), max(gains) / min(gains)


def core_groups(netlist):
    """Block of each device in the core subcircuit, told by the nets that it touches."""
    groups = {}
    inside = False
    for line in netlist.splitlines():
        if re.match(r"(?i)^\.subckt\s+core\s", line):
            inside = True
            continue
        if re.match(r"(?i)^\.ends", line):
            inside = False
        if not inside or not re.match(r"(?i)^x", line):
            continue
        fields = line.split()
        nets = [field for field in fields[1:] if "=" not in field][:-1]
        name = fields[0].lower()
        if any(net.startswith("xcs_") for net in nets):
            groups[name] = "cs"
        elif any(net in ("gn", "gp") or net.startswith("xff_") for net in nets):
            groups[name] = "pair"
        elif set(nets) <= {"x", "xcg_xp", "vdd", "vss"}:
            groups[name] = "input"
        else:
            groups[name] = "rest"
    return groups


def noise_groups(power, groups):
    """Output noise power of the CS stage, the pair with its boost, the shunt noise at x and the rest."""
    sums = {"cs": 0.0, "pair": 0.0, "input": 0.0, "rest": 0.0}
    for name, value in power.items():
        core = re.search(r"\.xdut\.xcore\.(x[^.]+)", name)
        if core:
            if core[1] not in groups:
                raise measure.MeasureError(f"noise of {name} from a device not in the core netlist")
            sums[groups[core[1]]] += value
        elif re.search(r"\.xdut\.x(l1|cin|cdc)\b", name):
            sums["input"] += value
        else:
            sums["rest"] += value
    return sums


# model

def svh_text(params, tables, corner):
    lines = [f"// generated by benches/model.py from the block runs at corner {corner}; do not edit"]
    lines += [f"localparam real {name} = {value:.9g};" for name, value in params.items()]
    for name, values in tables.items():
        lines += [f"function automatic real {name}(input integer k);", "    case (k)"]
        lines += [f"        {code}: return {value:.9g};" for code, value in enumerate(values)]
        lines += ["        default: return 0.0;", "    endcase", "endfunction"]
    return "\n".join(lines) + "\n"


DRIVER = """`timescale 1ns / 1ps
module model_driver;
    real tone_v = 0.02, freq_hz = 2.4e9, tap_error_db = 0.0;
    logic [3:0] code = 4'd8;
    logic az = 1'b0, cmp_clk = 1'b0;
    logic cmp;
    real out_v, gain_db, nf_db, iip3_dbm, balance_db;
    frovane_model dut (.*);
    initial begin
        for (int k = 0; k < 16; k++) begin
            code = k;
            #1 $display("model %0d %.6f %.6f %.6f %.6f", k, gain_db, nf_db, iip3_dbm, balance_db);
        end
        code = 4'd8;
        for (int step = 0; step <= 40; step++) begin
            freq_hz = 1e9 + step * 0.1e9;
            #1 $display("band %.4g %.6f %.6f %.6f", freq_hz, gain_db, nf_db, iip3_dbm);
        end
        $finish;
    end
endmodule
"""


def run_model(folder):
    """Compile the model with this corner's parameters and return its figures per code and over the band."""
    (folder / "model_driver.sv").write_text(DRIVER)
    compiled = folder / "model.vvp"
    steps = [["iverilog", "-g2012", "-I", str(folder), "-o", str(compiled), str(folder / "model_driver.sv"), str(MODEL)],
             ["vvp", "-n", str(compiled)]]
    output = ""
    for command in steps:
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise search.BenchError(f"{command[0]} did not run ({error})") from None
        output = done.stdout + done.stderr
        (folder / f"{command[0]}.log").write_text(output)
        if done.returncode != 0:
            raise search.BenchError(f"{command[0]} failed: {output.strip()[:300]}")
    return parse_model(output)


def parse_model(output):
    codes, band = {}, {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("model", "band"):
            continue
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise search.BenchError(f"model output not read: {line}") from None
        if len(numbers) != (5 if fields[0] == "model" else 4) or not all(math.isfinite(n) for n in numbers):
            raise search.BenchError(f"model output not read: {line}")
        if fields[0] == "model":
            codes[int(numbers[0])] = dict(zip(("gain_db", "nf_db", "iip3_dbm", "balance_db"), numbers[1:]))
        else:
            band[numbers[0]] = dict(zip(("gain_db", "nf_db", "iip3_dbm"), numbers[1:]))
    if sorted(codes) != list(CODES) or len(band) != 41:
        raise search.BenchError("the model printed too few lines")
    return codes, band


def least_step_pct(values):
    """Least rise from one code to the next, in percent; negative where the values fall."""
    if len(values) < 2 or min(values) <= 0:
        raise measure.MeasureError("gm3 needs two or more positive codes")
    return min(100 * (high / low - 1) for low, high in zip(values, values[1:]))


def worst_error(model_db, transistor_db):
    """Largest |model - transistors| over the codes that both give, and the code where it falls."""
    codes = sorted(transistor_db)
    if not codes or any(code not in model_db for code in codes):
        raise measure.MeasureError("the model and the transistors do not cover the same codes")
    errors = {code: abs(model_db[code] - transistor_db[code]) for code in codes}
    worst = max(codes, key=lambda code: errors[code])
    return errors[worst], worst


# the bench

def timed_run(name, text):
    start = time.monotonic()
    output = search.run(name, text)
    print(f"{name}: {time.monotonic() - start:.1f} s", file=sys.stderr)
    return output


def characterise(folder, corner):
    netlist = Path(search.environment()[2]).read_text()
    top = (ROOT / "ip/frovane.spice").read_text()

    output = timed_run("blocks", deck("* model: input elements and the drain nodes", blocks_body(top), probe=True))
    blocks = read_lines(output, "blocks")
    output = timed_run("codes", deck("* model: CS stage and y node at every code", codes_body(), probe=True))
    codes = read_lines(output, "codes")
    levels = {node: need(blocks, f"dc_{node}", "blocks") for node in ("x", "dn", "dp", "y")}
    timed_run("cubic", deck("* model: third-order block runs", cubic_body(levels), probe=True, sense=False))
    rho = read_cubic(folder / "cubic.txt")
    output = timed_run("detector", deck("* model: detector gain", detector_body()))
    kdet, detector_spread = detector_gain(read_lines(output, "detector"))
    output = timed_run("transistors", deck("* model: S21 and noise of the whole IP", transistors_body()))
    whole = read_lines(output, "transistors")

    params = {"F_REF_HZ": F_REF}
    for element, prefix, inductive in (("xcdc", "CDC", False), ("xcin", "CIN", False), ("xl1", "L1", True)):
        resistance, reactive = series_fit(need(blocks, f"z_{element}", "blocks"), inductive=inductive)
        params[f"{prefix}_R_OHM"] = resistance
        params[f"{prefix}_H" if inductive else f"{prefix}_F"] = reactive
    for name, label, source in (("YX", "y_core", blocks), ("YDN", "y_dn", blocks), ("YDP", "y_dp", blocks),
                                ("KN", "k_n", codes), ("KP", "k_p", codes), ("MNP", "m_np", blocks), ("MPN", "m_pn", blocks)):
        params[f"{name}_G_S"], params[f"{name}_C_F"] = admittance_fit(need(source, label, "blocks"))
    for name, label, source, sign in (("GN", "g_n", codes, 1), ("GP", "g_p", codes, 1),
                                      ("WN", "w_n", blocks, -1), ("WP", "w_p", blocks, -1)):
        params[f"{name}_S"], params[f"{name}_TAU_S"] = delay_fit(need(source, label, "codes"), sign)
    params["HBUF"], params["HBUF_TAU_S"] = delay_fit(need(codes, "h_buf", "codes"))
    params["TDN"] = abs(need(blocks, "t_dn", "blocks"))
    params["TY"] = abs(need(codes, "t_y", "codes"))
    params["DET_GAIN"] = kdet
    params["DET_OFFSET_V"] = need(whole, "det_offset", "transistors")

    noise_text = (folder / "noise.txt").read_text()
    power, total, inoise = cs_sweep.device_noise(noise_text)
    sums = noise_groups(power, core_groups(netlist))
    if abs(sum(sums.values()) / total - 1) > cs_sweep.SUM_TOLERANCE:
        raise measure.MeasureError("the device noise does not add up to the output noise")
    for group, value in sums.items():
        params[f"NOISE_{group.upper()}_V2"] = value
    params.update({name.upper(): value for name, value in rho.items()})

    tables = {"gm3_s": [], "gm3_tau_s": [], "yy_g_s": [], "yy_c_f": []}
    dac = []
    for code in CODES:
        size, delay = delay_fit(need(codes, f"g_cs_{code}", "codes"), -1)
        tables["gm3_s"].append(size)
        tables["gm3_tau_s"].append(delay)
        conductance, capacitance = admittance_fit(need(codes, f"y_y_{code}", "codes"))
        tables["yy_g_s"].append(conductance)
        tables["yy_c_f"].append(capacitance)
        dac.append(abs(need(codes, f"dac_{code}", "codes")))
    transistor_db = {code: 20 * math.log10(abs(need(whole, f"s21_{code}", "transistors"))) for code in COMPARED_CODES}

    (folder / "frovane_params.svh").write_text(svh_text(params, tables, corner))
    record = {"params": params, "tables": tables, "dac": dac, "kdet_spread": detector_spread,
              "transistor_db": transistor_db,
              "transistor_nf_db": measure.noise_figure_db(inoise)}
    return record


def main():
    try:
        folder = search.environment()[0]
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        record = characterise(folder, corner)
        codes, band = run_model(folder)
        model_db = {code: codes[code]["gain_db"] for code in COMPARED_CODES}
        error, worst = worst_error(model_db, record["transistor_db"])
        params, tables, dac = record["params"], record["tables"], record["dac"]
        figures = {"gain_err_db": error, "gain_err_code": worst}
        for code in COMPARED_CODES:
            figures[f"model_gain_db_code{code}"] = model_db[code]
            figures[f"transistor_gain_db_code{code}"] = record["transistor_db"][code]
        figures["model_nf_db_code8"] = codes[RESET_CODE]["nf_db"]
        figures["transistor_nf_db_code8"] = record["transistor_nf_db"]
        figures["model_iip3_dbm_code8"] = codes[RESET_CODE]["iip3_dbm"]
        figures["model_balance_db_code8"] = codes[RESET_CODE]["balance_db"]
        figures["gm3_ms_code0"] = 1e3 * tables["gm3_s"][0]
        figures["gm3_ms_code8"] = 1e3 * tables["gm3_s"][RESET_CODE]
        figures["gm3_ms_code15"] = 1e3 * tables["gm3_s"][15]
        figures["gm3_span"] = tables["gm3_s"][15] / tables["gm3_s"][0]
        figures["gm3_step_min_pct"] = least_step_pct(tables["gm3_s"])
        figures["dac_step_mean"] = (dac[15] / dac[0]) ** (1 / 15)
        figures["dac_ua_code8"] = 1e6 * dac[RESET_CODE]
        figures["detector_law_spread"] = record["kdet_spread"]
        for name, value in params.items():
            figures[f"param_{name.lower()}"] = value
        measure.check_finite(figures)
    except (search.BenchError, measure.MeasureError) as error:
        search.fail(error)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
