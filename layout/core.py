# Layout of the LNA core from the kit's PCells, read from the schematic at run time.
# klayout -zz -r layout/core.py [-rd ip=FOLDER] [-rd out=FILE] [-rd image=PNG], from the project's root
import fnmatch
import os
import re

import pya

IP = globals().get("ip", "ip")
OUT = globals().get("out", "build/layout/core.gds")
IMAGE = globals().get("image", "")

# Transistor rows, left to right, by instance name (wildcards allowed). A group's devices
# are split into the given number of units each and interleaved about the group's centre,
# so that they share one centroid. Transistors missing here go to the end of their row.
# Devices on the gain nets come first, nearest the trunks at the left.
NMOS_ROW = [
    [("Xcg.XMn1", 1)],
    [("Xcs.XMk?", 1)],
    [("Xcs.XMn?", 1), ("Xcomb.XMn", 1)],
    [("Xff.XMn", 1)],
    [("Xcs.XMbd", 1)],
    [("Xcomb.XMt", 1)],
    [("Xcomb.XMa1", 2), ("Xcomb.XMa2", 2)],
]
PMOS_ROW = [
    [("Xcg.XMp1", 1)],
    [("Xcs.XMp?", 1), ("Xcomb.XMp", 2)],
    [("Xcomb.XMy", 1)],
    [("Xff.XMp", 1)],
    [("Xcs.XMbp", 1)],
    [("Xcomb.XMl1", 2), ("Xcomb.XMl2", 2)],
]

# The nets whose capacitance sets the gain at the top of the band, most costly first: y
# comes before the drains because the sparam bench at tt gained more from a short y track
# than from shorter dn and dp tracks. Capacitors whose top plates share one of them stand
# side by side in one row below the transistors.
GAIN_NETS = ["y", "dn", "dp", "x", "gn", "gp"]
# These and the other nets that carry the signal (the pMOS pair's source, the feedforward
# output and the gates behind the coupling capacitors) run on Metal5 tracks, the highest
# routing metal, with Metal4 stubs and trunks, all at minimum width. Their tracks lie
# lowest in each channel and their trunks nearest the rows, in this order. The other
# nets run on Metal3 tracks and Metal4 trunks further out.
RF_NETS = GAIN_NETS + ["Xcg.xp", "Xff.out", "Xcs.ng", "Xcs.pg", "Xff.ng", "Xff.pg"]

# Routing: stubs rise on Metal4 from each pin to its net's track in the channel above the
# row; nets that reach several channels are joined by trunks on the left.
TRACK_PITCH = 0.9
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.3
TRUNK_PITCH = 1.0
RF_WIDTH = 0.2          # Metal4 and Metal5 minimum width
RF_TRACK_PITCH = 1.8     # RF tracks and trunks this far apart, to keep them from coupling
RF_TRUNK_PITCH = 3.0
TOP_BRIDGE = 2.0        # TopMetal1 joining MIM top plates on one net
PAD = 0.39
CAPACITOR_ROW_WIDTH = 140.0
UNIT_GAP = 2.6
WELL_GAP = 4.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def snap(value):
    return round(value / 0.005) * 0.005


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    return float(found[1]) * scale.get(found[2][:1].lower(), 1)


# Schematic

def read_subckt(path, name):
    lines, inside, ports = [], False, []
    text = open(path, encoding="utf-8").read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            lines.append(words)
    return ports, lines


def flat_devices():
    devices = {}
    _, top = read_subckt(os.path.join(IP, "core.spice"), "core")
    for words in top:
        if words[0][0] not in "Xx":
            continue
        instance, nets, cell = words[0], words[1:-1], words[-1]
        ports, lines = read_subckt(os.path.join(IP, cell + ".spice"), cell)
        outer = dict(zip(ports, nets))
        for line in lines:
            if line[0][0] not in "Xx":
                raise RuntimeError(f"{cell}: {line[0]} is no kit device and can't be drawn")
            nodes = [n for n in line[1:] if "=" not in n]
            params = dict(n.split("=", 1) for n in line[1:] if "=" in n)
            model = nodes.pop()
            name = instance + "." + line[0]
            devices[name] = {"model": model, "nets": [outer.get(n, instance + "." + n) for n in nodes],
                             "params": {k: number(v) for k, v in params.items()}}
    return devices


# Drawing

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
core = layout.create_cell("core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
origin = [0.0]  # the base of the row being drawn


def box(name, x0, y0, x1, y1):
    y0, y1 = y0 + origin[0], y1 + origin[0]
    core.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(lower, x, y):
    """The cut above metal `lower`, with a pad on both metals."""
    cut, upper, size = {"Metal1": ("Via1", "Metal2", 0.19), "Metal2": ("Via2", "Metal3", 0.19),
                        "Metal3": ("Via3", "Metal4", 0.19), "Metal4": ("Via4", "Metal5", 0.19)}[lower]
    square(cut, x, y, size)
    square(lower, x, y, PAD)
    square(upper, x, y, PAD)


def stack(bottom, x, y):
    """Vias from `bottom` up to Metal4."""
    if bottom == "TopMetal1":
        square("TopVia1", x, y, 0.42)
        square("Metal5", x, y, 0.64)
        bottom = "Metal5"
    if bottom == "Metal5":
        square("Via4", x, y, 0.19)
        square("Metal5", x, y, PAD)
        square("Metal4", x, y, PAD)
        return
    for metal in METALS[METALS.index(bottom):METALS.index("Metal4")]:
        via(metal, x, y)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {pcell}")
    core.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y + origin[0]))))
    return cell


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()), key=lambda b: b.left)


def um(value):
    return f"{value * 1e6:.4g}u"


# Rows

def arrange(units):
    """Units of one or two devices in a sequence symmetric about its centre."""
    if len(units) == 1:
        return units[0]
    a, b = units
    na, nb = len(a), len(b)
    half = []
    for step in range(na // 2 + nb // 2):
        take_b = (step + 1) * (nb // 2) // (na // 2 + nb // 2) > half.count("b")
        half.append("b" if take_b else "a")
    order = half + ["a"] * (na % 2) + ["b"] * (nb % 2) + half[::-1]
    a, b = iter(a), iter(b)
    return [next(a) if token == "a" else next(b) for token in order]


def split(device, count):
    """The largest unit count up to `count` that divides the fingers evenly."""
    fingers = int(device["params"].get("ng", 1))
    return max(n for n in range(1, count + 1) if fingers % n == 0)


def units_of(plan, devices, pmos):
    """The row's groups as lists of (device, units) per unit drawn, unplanned devices last."""
    groups, placed = [], set()
    for group in plan:
        members = []
        for pattern, count in group:
            names = sorted(n for n in devices if fnmatch.fnmatchcase(n, pattern) and n not in placed)
            placed.update(names)
            members.append([(n, split(devices[n], count)) for n in names for _ in range(split(devices[n], count))])
        if any(members):
            groups.append(arrange([m for m in members if m]))
    model = "sg13_lv_pmos" if pmos else "sg13_lv_nmos"
    for name in sorted(n for n, d in devices.items() if d["model"] == model and n not in placed):
        print(f"{name} has no place in the row plan; drawn at the end of its row")
        groups.append([(name, 1)])
    return groups


def mos_unit(device, units, x, terminals):
    """One unit at x; returns its right edge. Drains join on Metal2, sources and gates on Metal1."""
    p = device["params"]
    fingers = int(p.get("ng", 1)) // units
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    cell = place(kind, {"w": um(p["w"] / units), "l": um(p["l"]), "ng": fingers}, x, 0)
    drain, gate, source, _ = device["nets"]
    stripes = [b.moved(x, 0) for b in boxes(cell, "Metal1")]
    gates = [b.moved(x, 0) for b in boxes(cell, "GatPoly")]
    active = boxes(cell, "Activ")[0].moved(x, 0)
    height = active.top
    left, right = active.left, active.right

    # sources
    source_y = -0.6
    for s in stripes[0::2]:
        box("Metal1", s.left, source_y - 0.15, s.right, s.bottom)
    box("Metal1", left - 1.0, source_y - 0.15, stripes[0::2][-1].right, source_y + 0.15)
    terminals.append((left - 0.8, source_y, source, "Metal1"))

    # drains
    drain_y = snap(height / 2)
    centres = [snap(s.center().x) for s in stripes[1::2]]
    for c in centres:
        box("Metal1", c - 0.105, drain_y - 0.145, c + 0.105, drain_y + 0.145)
        square("Via1", c, drain_y, 0.19)
    box("Metal2", centres[0] - 0.15, drain_y - 0.2, centres[-1] + 0.15, drain_y + 0.2)
    terminals.append((centres[len(centres) // 2], drain_y, drain, "Metal2"))

    # gates
    gate_y = height + 0.36
    box("GatPoly", gates[0].center().x - 0.15, height + 0.18, gates[-1].center().x + 0.15, height + 0.54)
    for g in gates:
        square("Cont", g.center().x, gate_y, 0.16)
    box("Metal1", gates[0].center().x - 0.13, gate_y - 0.13, right + 1.0, gate_y + 0.13)
    terminals.append((right + 0.8, gate_y, gate, "Metal1"))
    return right


def tap_strip(x0, x1, in_well):
    """A row of contacts on Activ under the devices: ptap in the substrate, ntap in a well."""
    y0, y1 = -2.0, -1.4
    box("Activ", x0, y0, x1, y1)
    box("Metal1", x0 + 0.02, y0 + 0.1, x1 - 0.02, y1 - 0.1)
    if not in_well:
        box("pSD", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    count = int((x1 - x0 - 0.14 + 0.2) / 0.5)
    start = (x0 + x1) / 2 - (count - 1) * 0.25
    for n in range(count):
        square("Cont", start + n * 0.5, (y0 + y1) / 2, 0.16)


def mos_row(plan, devices, pmos):
    """A row of transistor groups, with a tap strip below each well or along the whole row."""
    terminals, x, wells = [], 0.0, []
    for group in units_of(plan, devices, pmos):
        body = devices[group[0][0]]["nets"][3]
        if not wells or wells[-1][0] != body:
            if wells:
                x += WELL_GAP
            wells.append([body, x, x])
            terminals.append((x + 0.5, -1.7, body, "Metal1"))
            x += 1.4 + 1.0
        for name, units in group:
            x = mos_unit(devices[name], units, x, terminals) + UNIT_GAP
        wells[-1][2] = x - UNIT_GAP + 1.4
    for body, x0, x1 in wells:
        tap_strip(x0, x1, pmos)
        if pmos:
            box("NWell", x0 - 0.4, -2.4, x1 + 0.4, max(t[1] for t in terminals) + 0.4)
    return terminals, max(t[1] for t in terminals) + 0.6


def resistor_at(device, x, y, terminals):
    """A resistor standing at (x, y); returns the next free x. A signal net goes to the upper end."""
    w, l = device["params"]["w"] * 1e6, device["params"]["l"] * 1e6
    place("rppd", {"w": um(device["params"]["w"]), "l": um(device["params"]["l"]), "b": 0}, x, y)
    centre, jog = x + w / 2, snap(x + w + 0.8)
    a, b = device["nets"][:2]
    if b in RF_NETS and a not in RF_NETS:
        a, b = b, a     # a resistor's ends are alike
    square("Metal1", centre, y + l + 0.28, PAD)
    terminals.append((centre, y + l + 0.28, a, "Metal1"))
    via("Metal1", centre, y - 0.28)
    box("Metal2", centre, y - 0.28 - 0.2, jog, y - 0.28 + 0.2)
    terminals.append((jog, y - 0.28, b, "Metal2"))
    return x + w + 1.8


def capacitor_at(device, x, y, terminals, last):
    """A MIM capacitor at (x, y) with both plates brought out at its upper left corner;
    returns the next free x. When the neighbour on the left has the same top plate net
    (`last`), a TopMetal1 bridge joins the two plates and this one is not brought out."""
    w, l = device["params"]["w"] * 1e6, device["params"]["l"] * 1e6
    place("cmim", {"w": um(device["params"]["w"]), "l": um(device["params"]["l"])}, x, y)
    top, bottom = device["nets"][:2]
    box("Metal5", x, y + l + 0.5, x + 1.0, y + l + 2.2)
    terminals.append((x + 0.5, y + l + 1.9, bottom, "Metal5"))
    if last and last[0] == top:
        low = max(y, last[2]) + 1.0
        box("TopMetal1", last[1] - 1.0, low, x + 1.0, low + TOP_BRIDGE)
    else:
        box("TopMetal1", x + 2.0, y + l - 1.0, x + 4.0, y + l + 4.0)
        terminals.append((x + 3.0, y + l + 3.2, top, "TopMetal1"))
    return x + w + 4.0


def passive_row(names, devices):
    """Resistors and MIM capacitors side by side, in the given order. Each stands at the
    top of the row, so that its upper terminals are next to the channel."""
    def height_of(device):
        return device["params"]["l"] * 1e6 + (0.8 if device["model"] == "rppd" else 4.2)

    terminals, x, last = [], 0.0, None
    height = max(height_of(devices[n]) for n in names)
    for name in names:
        device = devices[name]
        y = snap(height - height_of(device))
        if device["model"] == "rppd":
            x, last = resistor_at(device, x, y, terminals), None
        else:
            right = x + device["params"]["w"] * 1e6
            x = capacitor_at(device, x, y, terminals, last)
            last = (device["nets"][0], right, y)
    return terminals, height


# Routing

def track_order(net):
    return (RF_NETS.index(net), "") if net in RF_NETS else (len(RF_NETS), net)


def channel_tracks(terminals, y0):
    """One track per net in the channel; the RF nets' lie lowest, nearest the pins."""
    ys, y = {}, y0 + 0.8
    for net in sorted({t[2] for t in terminals}, key=track_order):
        ys[net] = snap(y)
        y += RF_TRACK_PITCH if net in RF_NETS else TRACK_PITCH
    return ys, y + 0.8 - y0


def route(rows, ports):
    """Stubs, tracks and trunks; a port is labelled on its highest track. RF tracks run on
    Metal5 and RF trunks on Metal4 at minimum width, the other tracks on Metal3."""
    pieces = {}
    for terminals, channel_y in rows:
        ys, _ = channel_tracks(terminals, channel_y)
        for x, y, net, bottom in terminals:
            stack(bottom, x, y)
            width = RF_WIDTH if net in RF_NETS else STUB_WIDTH
            box("Metal4", x - width / 2, y, x + width / 2, ys[net] + 0.25)
            if net in RF_NETS:
                via("Metal4", x, ys[net])
            else:
                square("Via3", x, ys[net], 0.19)
        for net, y in ys.items():
            xs = [t[0] for t in terminals if t[2] == net]
            pieces.setdefault(net, []).append([y, min(xs), max(xs)])
    left = min(p[1] for found in pieces.values() for p in found)
    trunks = sorted((net for net, found in pieces.items() if len(found) > 1), key=track_order)
    rf_trunks = [net for net in trunks if net in RF_NETS]
    for n, net in enumerate(trunks):
        ys = [p[0] for p in pieces[net]]
        if net in RF_NETS:
            x = snap(left - 2.0 - n * RF_TRUNK_PITCH)
            box("Metal4", x - RF_WIDTH / 2, min(ys) - 0.2, x + RF_WIDTH / 2, max(ys) + 0.2)
            for piece in pieces[net]:
                via("Metal4", x, piece[0])
        else:
            x = snap(left - 2.0 - len(rf_trunks) * RF_TRUNK_PITCH - (n - len(rf_trunks)) * TRUNK_PITCH)
            box("Metal4", x - 0.2, min(ys) - 0.25, x + 0.2, max(ys) + 0.25)
            for piece in pieces[net]:
                square("Via3", x, piece[0], 0.19)
        for piece in pieces[net]:
            piece[1] = x
    for net, found in pieces.items():
        for y, x0, x1 in found:
            if net in RF_NETS:
                box("Metal5", x0 - RF_WIDTH / 2, y - RF_WIDTH / 2, x1 + RF_WIDTH / 2, y + RF_WIDTH / 2)
            else:
                box("Metal3", x0 - 0.25, y - TRACK_WIDTH / 2, x1 + 0.25, y + TRACK_WIDTH / 2)
    for net in ports:
        y, x0, x1 = max(pieces[net])
        metal, width = ("Metal5", RF_WIDTH) if net in RF_NETS else ("Metal3", TRACK_WIDTH)
        box(metal + ".pin", x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)
        core.shapes(layer[metal + ".text"]).insert(pya.DText(net, pya.DTrans(snap((x0 + x1) / 2), y)))


def picture(path):
    view = pya.LayoutView()
    view.load_layout(OUT, "sg13g2", True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    view.save_image(path, 800, 960)


def main():
    devices = flat_devices()
    ports, _ = read_subckt(os.path.join(IP, "core.spice"), "core")
    if unknown := {d["model"] for d in devices.values()} - {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}:
        raise RuntimeError(f"no drawing for {sorted(unknown)}")
    resistors = [n for n, d in devices.items() if d["model"] == "rppd"]
    capacitors = [n for n, d in devices.items() if d["model"] == "cap_cmim"]

    def on_rf(name):
        return any(net in RF_NETS for net in devices[name]["nets"][:2])

    def rf_first(name):
        return (min(track_order(net) for net in devices[name]["nets"][:2]), name)

    # Capacitors whose top plates share a gain net stand side by side in one row, joined on
    # TopMetal1, below the transistors, with the resistors on that net at the left end.
    # Every other resistor or capacitor on a gain net stands in the signal row between the
    # nMOS and pMOS rows, grouped by net, so that each gain net has short trunks to both
    # transistor rows. The remaining resistors and capacitors on signal nets stand above
    # the pMOS row, and the bias resistors above them.
    tops = [devices[n]["nets"][0] for n in capacitors]
    chained = sorted((n for n in capacitors if devices[n]["nets"][0] in GAIN_NETS
                      and tops.count(devices[n]["nets"][0]) > 1),
                     key=lambda n: (track_order(devices[n]["nets"][0]), -devices[n]["params"]["w"], n))
    chained_nets = {devices[n]["nets"][0] for n in chained}
    chained = [n for n in resistors if chained_nets & set(devices[n]["nets"][:2])] + chained
    signal = sorted((n for n in resistors + capacitors if n not in chained
                     and any(net in GAIN_NETS for net in devices[n]["nets"][:2])), key=rf_first)
    rf_caps = sorted((n for n in capacitors if on_rf(n) and n not in chained + signal), key=rf_first)
    rf_resistors = sorted((n for n in resistors if on_rf(n) and n not in chained + signal), key=rf_first)
    # the other capacitors, packed tallest first, alternately below and above all the rows
    packed, width = [[]], 0.0
    for name in sorted((n for n in capacitors if not on_rf(n)), key=lambda n: -devices[n]["params"]["l"]):
        size = devices[name]["params"]["w"] * 1e6 + 4.0
        if packed[-1] and width + size > CAPACITOR_ROW_WIDTH:
            packed.append([])
            width = 0.0
        packed[-1].append(name)
        width += size
    packed = [names for names in packed if names]

    def passives_in(names):
        return 0.8, lambda: passive_row(names, devices)

    builders = [passives_in(names) for names in packed[0::2]]
    builders += [passives_in(chained)] if chained else []
    builders += [(2.6, lambda: mos_row(NMOS_ROW, devices, False))]
    builders += [passives_in(signal)] if signal else []
    builders += [(2.6, lambda: mos_row(PMOS_ROW, devices, True))]
    builders += [passives_in(rf_resistors)] if rf_resistors else []
    builders += [passives_in(rf_caps)] if rf_caps else []
    other = [n for n in resistors if n not in chained + signal + rf_resistors]
    builders += [passives_in(other)] if other else []
    builders += [passives_in(names) for names in packed[1::2]]
    rows, bottom = [], 0.0
    for depth, build in builders:
        origin[0] = base = snap(bottom + depth)
        terminals, height = build()
        terminals = [(x, y + base, net, metal) for x, y, net, metal in terminals]
        channel_y = base + height
        rows.append((terminals, channel_y))
        bottom = channel_y + channel_tracks(terminals, channel_y)[1] + 3.0
    origin[0] = 0.0
    route(rows, ports)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    if IMAGE:
        picture(IMAGE)
    box_um = core.dbbox()
    print(f"core: {box_um.width():.1f} x {box_um.height():.1f} um, {box_um.width() * box_um.height():.0f} um2")


main()
