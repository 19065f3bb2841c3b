"""Node record of the whole IP at every corner, written to doc/node_record.md."""

import cmath
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import cs_sweep
import measure
import search

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "node_record.md"
EXTRACTED = ROOT / "build" / "layout" / "core_extracted.spice"
FOLDER = ROOT / "build" / "node_record"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
TRANSFER_CORNERS = ("tt", "ss_hot")
STACK_CORNERS = ("ss_hot", "ss_cold")
STACK_CODES = (0, 8, 15)
RESET_CODE = 8
FREQUENCIES = (1e9, 2.4e9, 5e9)
NOISE_FREQUENCIES = (2.4e9, 5e9)
NODES = [("gn", "xdut.xcore.gn"), ("gp", "xdut.xcore.gp"), ("dn", "xdut.dn"), ("dp", "xdut.xcore.dp"),
         ("ng", "xdut.xcore.xcs.ng"), ("pg", "xdut.xcore.xcs.pg"), ("y", "xdut.y"), ("out", "out")]
EXTRACTED_NODES = [("y", "xdut.y"), ("out", "out")]
CORE_CELLS = ("cg_stage", "feedforward", "cs_stage", "combiner")
# cells with a port named y, whose devices on y get a current probe each
Y_CELLS = ("cs_stage", "combiner", "buffer", "sense")
STACK_CELLS = ("cg_stage", "feedforward", "cs_stage", "combiner", "buffer")
LISTED_SHARES = 10
LINE = re.compile(r"^(tf|cy|zx|gm|st) (.+)$", re.M)


class RecordError(Exception):
    pass


# Netlist changes

def probe_net(text, cell, net, prefix):
    """Put a 0 V source between a net of a cell and each instance on it; returns the text and the probe names."""
    body = re.search(rf"^(\.subckt\s+{cell}\b.*?$)(.*?)(^\.ends)", text, re.M | re.S | re.I)
    if not body:
        raise RecordError(f"no subcircuit {cell}")
    lines, probes = [], []
    for line in body[2].splitlines():
        tokens = line.split(";")[0].split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith(".") or net not in tokens[1:]:
            lines.append(line)
            continue
        instance = tokens[0].lower()
        probe = f"v{prefix}{len(probes)}"
        end = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        nets = [f"{net}_{probe}" if token == net and 0 < index < end - 1 else token for index, token in enumerate(tokens)]
        lines += [" ".join(nets), f"{probe} {net} {net}_{probe} 0"]
        probes.append((probe, instance))
    if not probes:
        raise RecordError(f"no instance of {cell} is on {net}")
    return text[:body.start(2)] + "\n".join(lines) + "\n" + text[body.end(2):], probes


def gate_devices(text, cell, gate):
    """MOS instances of a cell whose gate is a given net, with their models."""
    found = []
    for name, nets, model, _ in cs_sweep.instances(text, cell):
        if model.startswith("sg13_lv_") and len(nets) >= 4 and nets[1] == gate:
            found.append((name, model))
    if not found:
        raise RecordError(f"no MOS of {cell} has its gate on {gate}")
    return found


def stacked_devices(text, cell, every=False):
    """The RF MOS instances of a cell (rfmode=1), or all its MOS, with their models."""
    return [(name, model) for name, nets, model, parameters in cs_sweep.instances(text, cell)
            if model.startswith("sg13_lv_") and (every or parameters.get("rfmode") == "1")]


# Decks

def cells_text(cells, core):
    parts = [(ROOT / "ip" / f"{cell}.spice").read_text() for cell in cells]
    parts.append(core)
    parts += [(ROOT / "ip" / f"{level}.spice").read_text() for level in ("sense", "frovane")]
    return "\n".join(parts)


def small_signal_deck(head, text, probes, gates, nodes=NODES, code=RESET_CODE):
    """Noise shares, node transfers with the coil current, and the probed admittances at y."""
    coil = re.search(r"^XL1 pin x coil\b.*$", text, re.M)
    if not coil:
        raise RecordError("the coil XL1 between pin and x was not found in the frovane level")
    text = text[:coil.start()] + coil[0].replace(" x coil", " x_coil coil", 1) + "\nVcoil x_coil x 0" + text[coil.end():]
    lines = ["op"]
    lines += [f'let gm_{index} = @n.xdut.xcore.xcs.{name}.n{model}[gm]\necho "gm {gate} $&gm_{index}"'
              for index, (gate, name, model) in enumerate(gates)]
    for index, frequency in enumerate(NOISE_FREQUENCIES):
        lines += [f"noise v(out) Vsource lin 1 {frequency:g} {frequency:g} 1", f"setplot noise{index + 1}",
                  f"print all > noise_{index}.txt"]
    for index, frequency in enumerate(FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        lines.append(f"let zx = v(xdut.x)/i(v.xdut.vcoil)\nlet zr = real(zx)\nlet zi = imag(zx)\n"
                     f'echo "zx {index} $&zr $&zi"')
        for name, node in [("x", "xdut.x")] + nodes:
            reference = "1" if name == "x" else "v(xdut.x)"
            lines.append(f"let ratio = v({node})/{reference}\nlet rr = real(ratio)\nlet ri = imag(ratio)\n"
                         f'echo "tf {index} {name} $&rr $&ri"')
    lines += ["alter Vsource ac = 0", "alter Iy ac = 1"]
    for index, frequency in enumerate(FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for path, instance in [("node", "node")] + probes:
            current = "1" if path == "node" else f"i({path})"
            lines.append(f"let ypr = {current}/v(xdut.y)\nlet yr = real(ypr)\nlet yi = imag(ypr)\n"
                         f'echo "cy {index} {instance} $&yr $&yi"')
    body = search.small_signal_body(code, "\n".join(lines))
    body = body.replace("RL out 0 50 noisy=0", "RL out 0 50 noisy=0\nIy 0 xdut.y dc 0 ac 0")
    return head + text + "\n" + body


def stack_deck(head, text, devices, vdd):
    """Operating points at the stack codes, with VDS and VDSsat of every RF device."""
    lines = []
    for code in STACK_CODES:
        lines += [f"alter Vc{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4)]
        lines.append("op")
        for path, model in devices:
            vector = f"@n.xdut.{path}.n{model}"
            lines.append(f"let vds_m = abs({vector}[vds])\nlet vsat_m = abs({vector}[vdss])\n"
                         f'echo "st {code} {path} $&vds_m $&vsat_m"')
    return head + text + "\n" + search.small_signal_body(RESET_CODE, "\n".join(lines))


def run(name, text, init):
    folder = FOLDER / name
    return cs_sweep.run_deck(folder, name, text, init, stale=("noise_*.txt",)), folder


# Reading the output

def number(token, line):
    try:
        value = float(token)
    except ValueError:
        raise RecordError(f"not a number in: {line}") from None
    if not math.isfinite(value):
        raise RecordError(f"not finite in: {line}")
    return value


def read_lines(output):
    """Printed record lines by kind: tf, cy and zx as complex values, gm and st as numbers."""
    found = {"tf": {}, "cy": {}, "zx": {}, "gm": [], "st": {}}
    for kind, rest in LINE.findall(output):
        words = rest.split()
        if kind == "gm" and len(words) == 2:
            found["gm"].append((words[0], number(words[1], rest)))
        elif kind in ("tf", "cy") and len(words) == 4:
            found[kind][(int(words[0]), words[1])] = complex(number(words[2], rest), number(words[3], rest))
        elif kind == "zx" and len(words) == 3:
            found["zx"][int(words[0])] = complex(number(words[1], rest), number(words[2], rest))
        elif kind == "st" and len(words) == 4:
            found["st"][(int(words[0]), words[1])] = (number(words[2], rest), number(words[3], rest))
        else:
            raise RecordError(f"record line not read: {kind} {rest}")
    return found


def small_signal_figures(found, nodes=NODES):
    """Per frequency index: x against emf/2, Z(x), the node ratios, gm3 from x, Z(y) and the factors of S21."""
    gates = {}
    for gate, value in found["gm"]:
        gates[gate] = gates.get(gate, 0.0) + value
    with_gates = any(name == "ng" for name, _ in nodes)
    if with_gates and set(gates) != {"ng", "pg"}:
        raise RecordError(f"gm printed for gates {sorted(gates)} where ng and pg were expected")
    figures = []
    for index in range(len(FREQUENCIES)):
        try:
            x = found["tf"][(index, "x")]
            ratios = {name: found["tf"][(index, name)] for name, _ in nodes}
            zx = found["zx"][index]
            zy = 1 / found["cy"][(index, "node")]
        except KeyError as missing:
            raise RecordError(f"no value printed for {missing.args[0]}") from None
        omega = 2 * math.pi * FREQUENCIES[index]
        gm3 = gates["ng"] * ratios["ng"] + gates["pg"] * ratios["pg"] if with_gates else math.nan
        figures.append({
            "x_emf": 2 * abs(x), "zx": zx, "gin": (1 / zx).real, "cx": (1 / zx).imag / omega,
            "ratios": ratios, "gm3_op": sum(gates.values()) if with_gates else math.nan, "gm3_x": abs(gm3), "zy": zy,
            "cy": (1 / zy).imag / omega, "gy": (1 / zy).real,
            "gm_eff": abs(ratios["y"]) / abs(zy), "out_y": abs(ratios["out"] / ratios["y"]),
            "s21_db": 20 * math.log10(abs(x) * abs(ratios["out"]) * 2),
        })
    return figures


def capacitance_split(found, index):
    """C of each probed instance on y at one frequency, and the rest of the node (wiring, levels above)."""
    omega = 2 * math.pi * FREQUENCIES[index]
    total = found["cy"].get((index, "node"))
    if total is None:
        raise RecordError("the admittance of y was not printed")
    parts = {name: value.imag / omega for (at, name), value in found["cy"].items() if at == index and name != "node"}
    return total.imag / omega, parts


def stack_margins(found, devices):
    """VDS - VDSsat in mV of every device at every stack code; fails on a device or code with no figure."""
    margins = {}
    for code in STACK_CODES:
        for path, _ in devices:
            value = found["st"].get((code, path))
            if value is None:
                raise RecordError(f"no VDS of {path} at code {code}")
            margins[(code, path)] = 1e3 * (value[0] - value[1])
    return margins


# Document

def polar(value):
    return f"{abs(value):.3g} at {math.degrees(cmath.phase(value)):.0f} deg"


def summary_table(results):
    rows = [("abs(x) / (emf/2)", lambda f: f"{f['x_emf']:.3f}"),
            ("Re Z(x) (ohm)", lambda f: f"{f['zx'].real:.1f}"),
            ("1 / Re Y(x) (ohm)", lambda f: f"{1 / f['gin']:.1f}"),
            ("C(x) from Im Y(x) (pF)", lambda f: f"{f['cx'] * 1e12:.3f}"),
            ("v(ng) / v(x)", lambda f: f"{abs(f['ratios']['ng']):.3f}"),
            ("v(pg) / v(x)", lambda f: f"{abs(f['ratios']['pg']):.3f}"),
            ("gm3 from x (mS)", lambda f: f"{f['gm3_x'] * 1e3:.1f} of {f['gm3_op'] * 1e3:.1f}"),
            ("gm_eff = abs(v(y)/v(x))/abs(Z(y)) (mS)", lambda f: f"{f['gm_eff'] * 1e3:.1f}"),
            ("abs(Z(y)) (ohm)", lambda f: f"{abs(f['zy']):.1f}"),
            ("C(y) (fF)", lambda f: f"{f['cy'] * 1e15:.0f}"),
            ("abs(v(out)/v(y))", lambda f: f"{f['out_y']:.3f}"),
            ("S21 (dB)", lambda f: f"{f['s21_db']:.2f}")]
    lines = ["| figure | f (GHz) | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for label, cell in rows:
        for index, frequency in enumerate(FREQUENCIES):
            lines.append(f"| {label} | {frequency / 1e9:g} | "
                         + " | ".join(cell(results[corner]["figures"][index]) for corner in CORNERS) + " |")
    return lines


def extracted_table(results):
    lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    index = FREQUENCIES.index(5e9)
    for label, key, form in (("C(y) at 2.4 GHz (fF)", "cy", "{:.0f}"), ("abs(Z(y)) at 5 GHz (ohm)", "zy", "{:.1f}"),
                             ("gm_eff at 5 GHz (mS)", "gm_eff", "{:.1f}"), ("abs(x) / (emf/2) at 5 GHz", "x_emf", "{:.3f}"),
                             ("abs(v(out)/v(y)) at 5 GHz", "out_y", "{:.3f}"), ("S21 at 5 GHz (dB)", "s21_db", "{:.2f}")):
        at = FREQUENCIES.index(2.4e9) if key == "cy" else index
        cells = []
        for corner in CORNERS:
            value = results[corner]["extracted"][at][key]
            value = abs(value) if key == "zy" else value
            scale = {"cy": 1e15, "gm_eff": 1e3}.get(key, 1)
            cells.append(form.format(value * scale))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def split_table(results):
    index = FREQUENCIES.index(2.4e9)
    names = sorted({name for corner in CORNERS for name in results[corner]["split"][1]})
    lines = ["| device on y | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{results[corner]['split'][1].get(name, 0) * 1e15:.1f}"
                                                 for corner in CORNERS) + " |")
    rest = [results[corner]["split"][0] - sum(results[corner]["split"][1].values()) for corner in CORNERS]
    lines.append("| estimated wire load and the levels above | " + " | ".join(f"{value * 1e15:.1f}" for value in rest) + " |")
    lines.append("| schematic, whole node | " + " | ".join(f"{results[corner]['split'][0] * 1e15:.1f}" for corner in CORNERS) + " |")
    lines.append("| extracted core, whole node | "
                 + " | ".join(f"{results[corner]['extracted'][index]['cy'] * 1e15:.1f}" for corner in CORNERS) + " |")
    return lines


def transfer_table(figures):
    lines = ["| f (GHz) | x / (emf/2) | " + " | ".join(f"{name} / x" for name, _ in NODES) + " |",
             "|---|" + "---|" * (len(NODES) + 1)]
    for index, frequency in enumerate(FREQUENCIES):
        ratios = figures[index]["ratios"]
        lines.append(f"| {frequency / 1e9:g} | {figures[index]['x_emf']:.3g} | "
                     + " | ".join(polar(ratios[name]) for name, _ in NODES) + " |")
    return lines


def share_table(texts):
    """NF and the largest output-noise shares at each noise frequency, the parallel copies of a device as one."""
    columns = []
    for text in texts:
        power, total, inoise = cs_sweep.device_noise(text)
        grouped = {}
        for name, value in power.items():
            label = re.sub(r"^onoise_\w\.xdut\.", "", name)
            label = re.sub(r"\.(nsg13_lv_[np]mos|nr\d)$", "", label)
            label = re.sub(r"(xcs\.xm[npkq]|xbuf\.xmf)\d$", r"\1 (copies)", label)
            grouped[label] = grouped.get(label, 0.0) + value / total
        if abs(sum(grouped.values()) - 1) > cs_sweep.SUM_TOLERANCE:
            raise measure.MeasureError("the device shares do not add up to the output noise")
        columns.append((float(measure.noise_figure_db(inoise)), grouped))
    names = sorted({name for _, grouped in columns for name in grouped}, key=lambda name: -columns[0][1].get(name, 0))
    lines = ["| device | " + " | ".join(f"{frequency / 1e9:g} GHz" for frequency in NOISE_FREQUENCIES) + " |",
             "|---|" + "---|" * len(columns)]
    lines += [f"| {name} | " + " | ".join(f"{100 * grouped.get(name, 0):.1f} %" for _, grouped in columns) + " |"
              for name in names[:LISTED_SHARES]]
    return [nf for nf, _ in columns], lines


def stack_table(margins_by_corner, devices):
    header = [f"{corner}, code {code}" for corner in STACK_CORNERS for code in STACK_CODES]
    lines = ["| device | " + " | ".join(header) + " |", "|---|" + "---|" * len(header)]
    for path, _ in devices:
        cells = [f"{margins_by_corner[corner][(code, path)]:.0f}" for corner in STACK_CORNERS for code in STACK_CODES]
        lines.append(f"| {path} | " + " | ".join(cells) + " |")
    return lines


# Runs

def record_corner(corner, text, extracted_text, probes, gates, devices):
    head, init, _ = cs_sweep.header(corner)
    output, folder = run(f"{corner}_schematic", small_signal_deck(head, text, probes, gates), init)
    found = read_lines(output)
    noise = [(folder / f"noise_{index}.txt").read_text() for index in range(len(NOISE_FREQUENCIES))
             if (folder / f"noise_{index}.txt").is_file()]
    if len(noise) != len(NOISE_FREQUENCIES):
        raise RecordError(f"{corner}: a noise output is missing")
    result = {"figures": small_signal_figures(found), "noise": noise,
              "split": capacitance_split(found, FREQUENCIES.index(2.4e9))}

    # The extracted core is flat, so only the nodes at its ports are read there.
    output, _ = run(f"{corner}_extracted", small_signal_deck(head, extracted_text, [], [], EXTRACTED_NODES), init)
    result["extracted"] = small_signal_figures(read_lines(output), EXTRACTED_NODES)

    if corner in STACK_CORNERS:
        vdd = cs_sweep.corners()[corner]["vdd"]
        output, _ = run(f"{corner}_stack", stack_deck(head, text, devices, vdd), init)
        result["stack"] = stack_margins(read_lines(output), devices)
    return corner, result


def main():
    if not EXTRACTED.is_file():
        print(f"node_record: {EXTRACTED.relative_to(ROOT)} is missing; run make layout first", file=sys.stderr)
        return 1
    try:
        _, _, cells = cs_sweep.header()
        leaves = list(cells)
        core = (ROOT / "ip" / "core.spice").read_text()
        text = cells_text(leaves, core)
        probes = []
        for cell, prefix in zip(Y_CELLS, ("ypc", "ypm", "ypb", "yps")):
            text, found = probe_net(text, cell, "y", prefix)
            paths = {"cs_stage": "xcore.xcs", "combiner": "xcore.xcomb", "buffer": "xbuf", "sense": "xsense"}[cell]
            probes += [(f"v.xdut.{paths}.{probe}", f"{paths}.{instance}") for probe, instance in found]
        gates = [(gate, name, model) for gate in ("ng", "pg") for name, model in gate_devices(text, "cs_stage", gate)]
        paths = {"cg_stage": "xcore.xcg", "feedforward": "xcore.xff", "cs_stage": "xcore.xcs", "combiner": "xcore.xcomb",
                 "buffer": "xbuf"}
        # the buffer's sink is no RF device but carries the output swing
        devices = [(f"{paths[cell]}.{name}", model) for cell in STACK_CELLS
                   for name, model in stacked_devices(text, cell, every=cell == "buffer")]
        extracted_text = cells_text([cell for cell in leaves if cell not in CORE_CELLS], EXTRACTED.read_text())
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            results = dict(pool.map(lambda corner: record_corner(corner, text, extracted_text, probes, gates, devices),
                                    CORNERS))
        shares = {corner: share_table(results[corner]["noise"]) for corner in TRANSFER_CORNERS}
    except (RecordError, cs_sweep.SweepError, measure.MeasureError) as error:
        print(f"node_record: {error}", file=sys.stderr)
        return 1
    write_document(results, shares, devices)
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return 0


def write_document(results, shares, devices):
    sections = [f"""# Node record

The small-signal path of the whole IP at the reset code {RESET_CODE}, between a noiseless 50-ohm source and load, at
every sign-off corner. Z(x) looks into the core from the coil, and Z(y) is the whole node y with the source off. The CS
stage's transconductance seen from x is the operating-point gm of its devices times their gates' share of v(x), added
as phasors. S21 at 5 GHz is 2·abs(v(x)/emf)·gm_eff·abs(Z(y))·abs(v(out)/v(y)), each factor in the tables.

## Schematic core

{chr(10).join(summary_table(results))}

## Extracted core

The same deck with the extracted core (capacitance only, fingers merged), at the reset code.

{chr(10).join(extracted_table(results))}

## C(y) by device at 2.4 GHz (fF)

Each device's share is the imaginary part of its own AC current over v(y), read through a 0 V probe in series with it.

{chr(10).join(split_table(results))}
"""]
    for corner in TRANSFER_CORNERS:
        nf, table = shares[corner]
        sections.append(f"""## Node transfer functions at {corner}

{chr(10).join(transfer_table(results[corner]['figures']))}

## Output-noise shares at {corner}

NF is {nf[0]:.2f} dB at 2.4 GHz and {nf[1]:.2f} dB at 5 GHz. Each MOS counts with all its named sources, and parallel
copies count as one.

{chr(10).join(table)}
""")
    margins = {corner: results[corner]["stack"] for corner in STACK_CORNERS}
    sections.append(f"""## Stack margins

VDS - VDSsat in mV of every RF transistor and of the buffer's sink at codes {', '.join(str(code) for code in STACK_CODES)} (absolute values for
the pMOS), from the operating point.

{chr(10).join(stack_table(margins, devices))}

Written by `make node-record` (benches/node_record.py) from the schematic core and the extracted core of `make layout`,
with the kit's corner libraries.
""")
    DOCUMENT.write_text("\n".join(sections))


if __name__ == "__main__":
    sys.exit(main())
