#!/usr/bin/env python3
"""Noise figure at 2.4 GHz against the CS stage's scale, at tt and the reset code, with the fit of F - 1 in u."""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "cs_sweep"
CONFIG = ROOT / "signoff" / "frovane.toml"
DOCUMENT = ROOT / "doc" / "cs_sweep.md"
LEVELS = ["core", "sense", "frovane"]
RS = 50.0
FREQUENCY = 2.4e9
TARGETS = np.geomspace(0.5, 4, 8)
SUM_TOLERANCE = 0.02
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


class SweepError(Exception):
    pass


# Netlist reading

def instances(text, cell):
    """Instances of a subcircuit as (name, nets, model, parameters), names in lower case."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SweepError(f"no subcircuit {cell}")
    found = []
    for line in body[1].splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        words = [token for token in tokens[1:] if "=" not in token]
        parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        found.append((tokens[0].lower(), words[:-1], words[-1], parameters))
    return found


def coupled_gates(text, cell, port):
    """MOS devices of a cell whose gate is coupled to a port through a capacitor."""
    items = instances(text, cell)
    gates = {nets[1] if nets[0] == port else nets[0] for name, nets, model, _ in items
             if model == "cap_cmim" and port in nets[:2]}
    devices = [(name, model) for name, nets, model, _ in items if model.startswith("sg13_lv_") and nets[1] in gates]
    if not devices:
        raise SweepError(f"no MOS gate of {cell} is coupled to {port}")
    return devices


def scaled_cell(text, factor):
    """The cs_stage subcircuit with the w and ng of its RF devices scaled, finger width kept."""
    def scale_line(line):
        if not re.match(r"^X\S+\s.*\bsg13_lv_[np]mos\b.*\brfmode=1\b", line, re.I):
            return line
        width = re.search(r"\bw=([\d.]+)u\b", line)
        fingers = re.search(r"\bng=(\d+)\b", line)
        if not width or not fingers:
            raise SweepError(f"cannot read w and ng of: {line.strip()}")
        count = max(1, round(int(fingers[1]) * factor))
        finger = float(width[1]) / int(fingers[1])
        line = line.replace(width[0], f"w={finger * count:.6g}u").replace(fingers[0], f"ng={count}")
        return line
    return "\n".join(scale_line(line) for line in text.splitlines()) + "\n"


# Decks

def corners():
    """The sign-off corners of the specification's limits, by name."""
    limits = tomllib.loads((ROOT / "signoff" / "frovane.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def header(corner="tt"):
    """Model sections, options, temperature and supply of one sign-off corner, the start-up lines and the cells."""
    settings = tomllib.loads(CONFIG.read_text())
    options = settings.get("spice", {}).get("options", "")
    found = corners().get(corner)
    if found is None:
        raise SweepError(f"no corner {corner} in the specification's limits")
    process = found["process"]
    passive = {name: {"wcs": "wcs", "bcs": "bcs"}.get(found.get(name, ""), "typ") for name in ("res", "cap", "hbt")}
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    sections = [("cornerMOSlv", f"mos_{process}"), ("cornerMOShv", f"mos_{process}"), ("cornerRES", f"res_{passive['res']}"),
                ("cornerCAP", f"cap_{passive['cap']}"), ("cornerHBT", f"hbt_{passive['hbt']}"), ("cornerDIO", f"dio_{process}")]
    lines = [f"* {corner}: {process}, {found['vdd']} V, {found['temp']} C"]
    lines += [f".lib {models}/models/{name}.lib {section}" for name, section in sections]
    lines += [f".include {models}/models/sg13g2_bondpad.lib", f".option seed=1 {options}", f".temp {found['temp']}",
              f".param vdd={found['vdd']}"]
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {models}/osdi/{name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n", "\n".join(init) + "\n", settings["library"]["cells"]


def device_path(cell_path, name, model):
    return f"@n.xdut.xcore.{cell_path}.{name}.n{model}"


def deck(factor, cells, head, probes):
    parts = [head]
    for cell in cells:
        text = (ROOT / "ip" / f"{cell}.spice").read_text()
        parts.append(scaled_cell(text, factor) if cell == "cs_stage" else text)
    parts += [(ROOT / "ip" / f"{level}.spice").read_text() for level in LEVELS]
    echoes = []
    for index, (label, path) in enumerate(probes):
        echoes += [f"let probe{index} = {path}", f'echo "op_{label} = $&probe{index}"']
    control = "\n".join(["op", *echoes, f"noise v(out) Vsource lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
                         "setplot noise1", "print all > noise.txt"])
    return "\n".join(parts) + "\n" + search.small_signal_body(8, control)


def probes(text):
    cs = coupled_gates(text, "cs_stage", "x")
    wn = coupled_gates(text, "combiner", "dn")
    wp = coupled_gates(text, "combiner", "dp")
    items = [("vdd", "v(vdd)"), ("dn", "v(xdut.dn)"), ("dp", "v(xdut.xcore.dp)"),
             ("pair_n", device_path("xcg", "xmn1", "sg13_lv_nmos") + "[ids]"),
             ("pair_p", device_path("xcg", "xmp1", "sg13_lv_pmos") + "[ids]")]
    items += [(f"cs_{name}", device_path("xcs", name, model) + "[gm]") for name, model in cs]
    items += [(f"wn_{name}", device_path("xcomb", name, model) + "[gm]") for name, model in wn]
    items += [(f"wp_{name}", device_path("xcomb", name, model) + "[gm]") for name, model in wp]
    return items


# Runs

def run_deck(folder, name, text, init, stale=()):
    """Run one deck as run.sp in its own folder and return its output. Any ngspice error fails."""
    folder.mkdir(parents=True, exist_ok=True)
    for pattern in stale:
        for path in folder.glob(pattern):
            path.unlink()
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{name}: ngspice ran past 10 minutes") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    problems = [line for line in output.splitlines()
                if re.search(r"(?i)\berror\b|timestep too small|singular matrix|aborted|unable to open", line)]
    if done.returncode != 0 or problems:
        raise SweepError(f"{name}: ngspice failed ({(problems or ['exit ' + str(done.returncode)])[0].strip()})")
    return output


def run(name, text, init):
    folder = FOLDER / name
    output = run_deck(folder, name, text, init, stale=("noise.txt",))
    values = {}
    for label, value in re.findall(r"^op_(\w+) = (\S+)\s*$", output, re.M):
        values[label] = float(value)
    if not (folder / "noise.txt").is_file():
        raise SweepError(f"{name}: no noise output")
    return values, (folder / "noise.txt").read_text()


def device_noise(text):
    """Output noise power of each device, the total output noise power and the input noise density of a printed noise1 plot."""
    entries = {}
    for line in text.splitlines():
        name, separator, value = line.rpartition(" = ")
        if not separator:
            continue
        try:
            entries[name.strip()] = float(value)
        except ValueError:
            raise measure.MeasureError(f"noise line not read: {line[:80]}") from None
    entries.pop("frequency", None)
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in entries:
            raise measure.MeasureError(f"no {name} in the noise output")
    total = entries.pop("onoise_spectrum") ** 2
    inoise = entries.pop("inoise_spectrum")

    # A MOS total already holds its named parts, so only names that extend no other name count
    names = sorted(entries)
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
    return {name: entries[name] ** 2 for name in totals}, total, inoise


def noise_shares(text):
    """NF and the output noise shares of the pair, the CS stage and the rest from a printed noise1 plot."""
    power, total, inoise = device_noise(text)
    if total <= 0 or abs(sum(power.values()) / total - 1) > SUM_TOLERANCE:
        raise measure.MeasureError(f"the device totals add to {sum(power.values()) / total:.4f} of the output noise")
    pair = sum(value for name, value in power.items() if re.search(r"\.xcg\.xm[np]1\.", name)) / total
    cs = sum(value for name, value in power.items() if ".xcore.xcs." in name) / total
    return {"nf_db": float(measure.noise_figure_db(inoise, RS)), "pair": pair, "cs": cs, "rest": 1 - pair - cs}


def cancel_ratio(values):
    """u = gm3/gm3c with gm3c the mean of wn·RDn and wp·RDp over Rs."""
    for label in ("vdd", "dn", "dp", "pair_n", "pair_p"):
        if label not in values:
            raise measure.MeasureError(f"the operating point has no {label}")
    gm3 = sum(value for label, value in values.items() if label.startswith("cs_"))
    wn = sum(value for label, value in values.items() if label.startswith("wn_"))
    wp = sum(value for label, value in values.items() if label.startswith("wp_"))
    rdn = (values["vdd"] - values["dn"]) / abs(values["pair_n"])
    rdp = values["dp"] / abs(values["pair_p"])
    gm3c = (wn * rdn + wp * rdp) / 2 / RS
    if min(gm3, gm3c) <= 0:
        raise measure.MeasureError("gm3 or gm3c is not positive")
    return gm3 / gm3c, gm3, gm3c


def fit(u, nf_db):
    """Least-squares a, b, c of F - 1 = (a(u-1)^2 + b*u + c)/(1+u)^2 and u* = 1 + 2c/(4a - b), None without a minimum."""
    u, excess = np.asarray(u, float), 10 ** (np.asarray(nf_db, float) / 10) - 1
    if u.size < 3 or not (np.isfinite(u).all() and np.isfinite(excess).all()):
        raise measure.MeasureError("the fit needs three or more finite points")
    matrix = np.column_stack([(u - 1) ** 2, u, np.ones_like(u)])
    (a, b, c), *_ = np.linalg.lstsq(matrix, excess * (1 + u) ** 2, rcond=None)
    optimum = 1 + 2 * c / (4 * a - b) if 4 * a > b else None
    return float(a), float(b), float(c), optimum


# Report

def write_document(rows, a, b, c, optimum, command):
    table = ["| s | gm3 (mS) | u | NF (dB) | pair share | CS share | rest |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        table.append(f"| {row['s']:.3f} | {row['gm3'] * 1e3:.1f} | {row['u']:.2f} | {row['nf_db']:.2f} | "
                     f"{100 * row['pair']:.1f} % | {100 * row['cs']:.1f} % | {100 * row['rest']:.1f} % |")
    minimum = (f"The fitted minimum is at u* = {optimum:.2f}." if optimum is not None else
               "The fit has 4a ≤ b, so it has no minimum and NF falls across any DAC range.")
    gm3c = rows[0]["gm3c"]
    DOCUMENT.write_text(f"""# CS stage sweep

The lowest noise figure need not sit at cancellation. We scale the CS stage (the w and ng of its RF devices, so its
mirrored current scales with them) at tt and the reset code, and read NF at 2.4 GHz against u = gm3/gm3c, where
gm3c = (wn·RDn + wp·RDp)/2/Rs is taken from the operating point (gm3c = {gm3c * 1e3:.1f} mS here). The shares are
those of the amplifier's own output noise from .noise.

{chr(10).join(table)}

The points are fitted by least squares to F - 1 = (a(u-1)² + b·u + c)/(1+u)², which gives a = {a:.3g},
b = {b:.3g} and c = {c:.3g}. {minimum}

The figures are from the schematic, made by `{command}` in build/cs_sweep, with the kit's tt corner libraries.
""")


def main():
    try:
        head, init, cells = header()
        text = "\n".join((ROOT / "ip" / f"{cell}.spice").read_text() for cell in cells)
        items = probes(text)
        values, _ = run("s1", deck(1.0, cells, head, items), init)
        first, _, _ = cancel_ratio(values)

        rows = []
        for target in TARGETS:
            factor = target / first
            values, noise = run(f"s{factor:.3f}", deck(factor, cells, head, items), init)
            u, gm3, gm3c = cancel_ratio(values)
            rows.append({"s": factor, "u": u, "gm3": gm3, "gm3c": gm3c, **noise_shares(noise)})
            print(f"s = {factor:.3f}  u = {u:.3f}  nf_db = {rows[-1]['nf_db']:.3f}  pair = {rows[-1]['pair']:.3f}  "
                  f"cs = {rows[-1]['cs']:.3f}  rest = {rows[-1]['rest']:.3f}")

        a, b, c, optimum = fit([row["u"] for row in rows], [row["nf_db"] for row in rows])
        print(f"a = {a:.4g}\nb = {b:.4g}\nc = {c:.4g}")
        print(f"u_opt = {optimum:.4g}" if optimum is not None else "no minimum: 4a <= b")
        write_document(rows, a, b, c, optimum, "make cs-sweep")
    except (SweepError, measure.MeasureError) as error:
        print(f"cs_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
