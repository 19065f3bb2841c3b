"""Node transfer functions and noise shares of the whole IP at tt and the reset code, written to doc/node_record.md."""

import re
import sys
from pathlib import Path

import cs_sweep
import measure
import search

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "node_record.md"
FREQUENCIES = (0.5e9, 1e9, 2.4e9, 5e9)
NODES = [("gn", "xdut.xcore.gn"), ("gp", "xdut.xcore.gp"), ("dn", "xdut.dn"), ("dp", "xdut.xcore.dp"),
         ("y", "xdut.y"), ("out", "out")]
LISTED_SHARES = 12


def control():
    lines = ["op", f"noise v(out) Vsource lin 1 {2.4e9:g} {2.4e9:g} 1", "setplot noise1", "print all > noise.txt"]
    for index, frequency in enumerate(FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        lines.append("let mx = mag(v(xdut.x))*2\nlet px = 180/pi*cph(v(xdut.x))")
        lines.append(f'echo "tf {index} x $&mx $&px"')
        for name, node in NODES:
            lines.append(f"let ratio = v({node})/v(xdut.x)\nlet mr = mag(ratio)\nlet pr = 180/pi*cph(ratio)")
            lines.append(f'echo "tf {index} {name} $&mr $&pr"')
    return "\n".join(lines)


def transfer_table(output):
    found = {}
    for index, name, magnitude, phase in re.findall(r"^tf (\d) (\w+) (\S+) (\S+)\s*$", output, re.M):
        found[(int(index), name)] = (float(magnitude), float(phase))
    names = ["x"] + [name for name, _ in NODES]
    missing = [(index, name) for index in range(len(FREQUENCIES)) for name in names if (index, name) not in found]
    if missing:
        raise measure.MeasureError(f"no transfer printed for {missing[0][1]} at {FREQUENCIES[missing[0][0]] / 1e9:g} GHz")
    rows = ["| f (GHz) | x / (emf/2) | " + " | ".join(f"{name} / x" for name, _ in NODES) + " |",
            "|---|" + "---|" * (len(NODES) + 1)]
    for index, frequency in enumerate(FREQUENCIES):
        cells = [f"{found[(index, name)][0]:.3g} at {int(round(found[(index, name)][1]))} deg" for name in names]
        rows.append(f"| {frequency / 1e9:g} | " + " | ".join(cells) + " |")
    return rows


def share_table(text):
    power, total, inoise = cs_sweep.device_noise(text)
    # the four parallel copies of each CS device count as one
    grouped = {}
    for name, value in power.items():
        label = re.sub(r"^onoise_\w\.xdut\.", "", name)
        label = re.sub(r"\.(nsg13_lv_[np]mos|nr\d)$", "", label)
        label = re.sub(r"(xcs\.xm[npk])\d$", r"\1 (four copies)", label)
        grouped[label] = grouped.get(label, 0.0) + value / total
    shares = sorted(((share, label) for label, share in grouped.items()), reverse=True)
    if abs(sum(share for share, _ in shares) - 1) > cs_sweep.SUM_TOLERANCE:
        raise measure.MeasureError("the device shares do not add up to the output noise")
    rows = ["| device | share of output noise |", "|---|---|"]
    rows += [f"| {name} | {100 * share:.1f} % |" for share, name in shares[:LISTED_SHARES]]
    return measure.noise_figure_db(inoise), rows


def main():
    try:
        head, init, cells = cs_sweep.header()
        parts = [head] + [(ROOT / "ip" / f"{cell}.spice").read_text() for cell in cells]
        parts += [(ROOT / "ip" / f"{level}.spice").read_text() for level in cs_sweep.LEVELS]
        text = "\n".join(parts) + "\n" + search.small_signal_body(8, control())
        _, noise = cs_sweep.run("node_record", text, init)
        output = (cs_sweep.FOLDER / "node_record" / "run.log").read_text()
        transfer = transfer_table(output)
        nf_db, shares = share_table(noise)
    except (cs_sweep.SweepError, measure.MeasureError) as error:
        print(f"node_record: {error}", file=sys.stderr)
        return 1
    DOCUMENT.write_text(f"""# Node record at tt

The small-signal path of the whole IP at tt (1.2 V, 27 C) and the reset code 8, between a noiseless 50-ohm source and
load. Each node is given against x, and x against half the source voltage, as magnitude and phase.

{chr(10).join(transfer)}

Noise at 2.4 GHz: NF {nf_db:.2f} dB. The largest device shares of the output noise (each MOS with all its named sources):

{chr(10).join(shares)}

Written by `make node-record` (benches/node_record.py) from the schematic core, with the kit's tt corner libraries.
""")
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
