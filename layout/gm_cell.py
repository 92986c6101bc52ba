#!/usr/bin/env python3
"""Draws gm_cell into build/gds/gm_cell.gds from cells/gm_cell.spice and the placement below.

Instances, nets and sizes come from the netlist alone, so a re-sized device needs no edit here.
"""

import argparse
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# placement, bottom row first
# kinds: caps, nmos, pmos, res; the patterns array() and abba() expand to rows of fingers
TRIM_BITS = range(4, -1, -1)
TRIM_BITS_UP = range(5)


def place(kind, spec, axis=None, flip=False):
    """A row: its instances or pattern, the instance centred on the axis, and whether it is upside down."""
    return (kind, spec, axis, flip)


def array(devices, rows=1):
    return ("array", devices, rows)


def abba(a, b):
    return ("abba", a, b)


# the trim switches are typed out bit by bit as a regular structure
PLACEMENT = [
    place("caps", ["xcsp", "xcc", "xcsn"], axis="xcc", flip=True),
    place("res", ["xrsp", "xrca", "xrz", "xrcb", "xrsn"], axis="xrz"),
    place("pmos", ["xca", "xct", "xcb"]),
    place("nmos", ["xla", "xlb"] + [f"xts{bit}a" for bit in TRIM_BITS] + [f"xds{bit}" for bit in TRIM_BITS]
          + ["xnq", "xnqc", "xnb", "xnbc", "xnpc", "xnp"]),
    place("nmos", ["xllp", "xlcp", "xlcn", "xlln"]),
    place("nmos", array([f"xs{side}{bit}" for bit in TRIM_BITS for side in "pn"], rows=2)),
    place("nmos", array(["xi1pc", "xi1nc", "xsfp", "xsfn", "xscp", "xscn"])),
    place("nmos", array(["xi1p", "xi1n", "xcnp", "xcnn"])),
    place("res", ["xrpq", "xrlp", "xdrp", "xr", "xdrn", "xrln", "xrb"], axis="xr"),
    place("pmos", abba("xm1p", "xm1n")),
    place("pmos", array(["xm2p", "xm2n", "xm3p", "xm3n"] + [f"xb{side}{bit}" for bit in TRIM_BITS for side in "pn"],
                        rows=4)),
    place("pmos", ["xlrp", "xlsp", "xcpp", "xpq", "xpb", "xcpn", "xlsn", "xlrn"]),
    place("pmos", [f"xwp{bit}" for bit in TRIM_BITS] + [f"xyp{bit}" for bit in TRIM_BITS]
          + [f"xts{bit}b" for bit in TRIM_BITS] + [f"xyn{bit}" for bit in TRIM_BITS_UP]
          + [f"xwn{bit}" for bit in TRIM_BITS_UP]),
    place("caps", ["xdcp", "xcbp", "xcbn", "xdcn"]),
]

# ports of the subcircuit that are supplies
SUPPLY = {"vdd", "vss"}
RESISTOR_SEGMENT_MAX = 40.0
TAP_PITCH_MAX = 14.0

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "salblock": (28, 0), "via2": (29, 0),
    "metal3": (30, 0), "nwell": (31, 0), "mim": (36, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "extblock": (111, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "polyres": (128, 0), "vmim": (129, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
PIN_TEXT = (30, 25)

GRID = 0.005

# rule values of the kit (um)
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_TO_GATE = 0.11
POLY_ENDCAP = 0.18
VIA = 0.19
VIA_PAD = 0.29
M1_WIDTH = 0.16
TRACK_WIDTH = 0.26
POWER_WIDTH = 0.8
METAL_SPACE = 0.30

# gate contact below the active area, clear of the source and drain metal
GATE_CONT_TOP = -0.40
ROW_BOTTOM = -0.65
TOP_MARGIN = 0.40


def snap(value):
    return round(value / GRID) * GRID


# netlist

UNITS = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "rhigh": 3, "cap_cmim": 2}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0
    ng: int = 1


def read_netlist(path, cell):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif inside:
            if not head.startswith("x"):
                raise SystemExit(f"gm_cell.py: {path}: cannot draw {words[0]} (only kit subcircuits)")
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = plain[-1]
            if model not in TERMINALS or len(plain) - 1 != TERMINALS[model]:
                raise SystemExit(f"gm_cell.py: {path}: {words[0]}: unknown model or terminal count")
            if "m" in params:
                raise SystemExit(f"gm_cell.py: {path}: {words[0]}: m= is not drawn, repeat the instance")
            device = Device(words[0].lower(), model, plain[:-1])
            device.w = snap(spice_number(params["w"]) * 1e6)
            device.l = snap(spice_number(params["l"]) * 1e6)
            device.ng = int(params.get("ng", "1"))
            devices[device.name] = device
    if ports is None:
        raise SystemExit(f"gm_cell.py: {path}: no subcircuit {cell}")
    return ports, devices


# drawing

@dataclass
class Terminal:
    net: str
    x: float
    side: str  # "top" or "bottom"


@dataclass
class Row:
    kind: str
    shapes: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    bottom: float = 0.0
    top: float = 0.0
    left: float = 0.0
    right: float = 0.0
    places: dict = field(default_factory=dict)
    axis: float = None

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def flip(self):
        """Upside down about the row's middle: terminals change sides."""
        total = self.top + self.bottom
        self.shapes = [(layer, x0, snap(total - y1), x1, snap(total - y0)) for layer, x0, y0, x1, y1 in self.shapes]
        for terminal in self.terminals:
            terminal.side = "bottom" if terminal.side == "top" else "top"


def contacts_along(length, size=CONT, space=CONT_SPACE, margin=CONT_IN_ACTIV):
    """Offsets of the contacts that fit along a length, centred."""
    count = max(1, int((length - 2 * margin + space) / (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    start = (length - used) / 2
    return [snap(start + index * (size + space)) for index in range(count)]


@dataclass
class Finger:
    left: str
    gate: str
    right: str
    w: float
    l: float

    def flipped(self):
        return Finger(self.right, self.gate, self.left, self.w, self.l)


def fingers_of(device):
    drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
    width = snap(device.w / device.ng)
    return [Finger(drain, gate, source, width, device.l) for _ in range(device.ng)]


def dummy(net, width, length):
    return Finger(net, net, net, width, length)


def chains(fingers):
    """Orients fingers so that neighbours share a diffusion wherever the nets allow.

    Each active area starts in the orientation that lets it run longest.
    """
    result = []
    index = 0
    while index < len(fingers):
        best = None
        for start in (fingers[index], fingers[index].flipped()):
            chain = [start]
            for finger in fingers[index + 1:]:
                if abs(finger.w - start.w) > 1e-6:
                    break
                if finger.left == chain[-1].right:
                    chain.append(finger)
                elif finger.right == chain[-1].right:
                    chain.append(finger.flipped())
                else:
                    break
            if best is None or len(chain) > len(best):
                best = chain
        result.append(best)
        index += len(best)
    return result


def draw_chain(row, chain, x, bulk_is_p):
    """One active area of fingers sharing diffusions, from x. Returns the right edge."""
    width = chain[0].w
    ys = contacts_along(width)
    top = row.top

    def column(at, net):
        for y in ys:
            row.box("cont", at, y, at + CONT, y + CONT)
        row.box("metal1", at, ys[0] - 0.05, at + CONT, top)
        row.terminals.append(Terminal(net, at + CONT / 2, "top"))

    start = x
    column(x + CONT_IN_ACTIV, chain[0].left)
    cursor = x + CONT_IN_ACTIV + CONT + CONT_TO_GATE
    for finger in chain:
        gate_x0, gate_x1 = cursor, cursor + finger.l
        centre = (gate_x0 + gate_x1) / 2
        pad = max(finger.l, CONT + 2 * 0.07)
        row.box("gatpoly", gate_x0, GATE_CONT_TOP, gate_x1, width + POLY_ENDCAP)
        row.box("gatpoly", centre - pad / 2, GATE_CONT_TOP - CONT - 0.07, centre + pad / 2, GATE_CONT_TOP + 0.07)
        row.box("cont", centre - CONT / 2, GATE_CONT_TOP - CONT, centre + CONT / 2, GATE_CONT_TOP)
        row.box("metal1", centre - M1_WIDTH / 2, ROW_BOTTOM, centre + M1_WIDTH / 2, GATE_CONT_TOP + 0.05)
        row.terminals.append(Terminal(finger.gate, centre, "bottom"))
        column(gate_x1 + CONT_TO_GATE, finger.right)
        cursor = gate_x1 + 2 * CONT_TO_GATE + CONT
    end = cursor - CONT_TO_GATE + CONT_IN_ACTIV
    row.box("activ", start, 0, end, width)
    if bulk_is_p:
        row.box("psd", start - 0.18, -0.30, end + 0.18, width + 0.30)
    return end


def draw_tap(row, x, net, height, well):
    """A well tie (well=True, in an n-well) or a substrate tie, 0.6 um wide."""
    size = 0.6
    ys = contacts_along(height)
    row.box("activ", x, 0, x + size, height)
    for y in ys:
        row.box("cont", x + 0.22, y, x + 0.22 + CONT, y + CONT)
    row.box("metal1", x + 0.22, ys[0] - 0.05, x + 0.22 + CONT, row.top)
    row.terminals.append(Terminal(net, x + 0.3, "top"))
    if not well:
        row.box("psd", x - 0.1, -0.1, x + size + 0.1, height + 0.1)
    return x + size


def split_for_taps(fingers, pitch):
    """Cuts a finger list into pieces no longer than the tap pitch, at places mirrored about the middle."""
    widths = []
    for chain in chains(fingers):
        for index, finger in enumerate(chain):
            width = finger.l + CONT + 2 * CONT_TO_GATE
            if index == 0:
                width += CONT + CONT_TO_GATE + CONT_IN_ACTIV
            if index == len(chain) - 1:
                width += CONT_IN_ACTIV + 0.3
            widths.append(width)
    total = sum(widths)
    pieces = max(1, math.ceil(total / pitch))
    count = len(fingers)
    ends = [sum(widths[:index + 1]) for index in range(count)]
    cuts = [min(range(count), key=lambda index: abs(ends[index] - step * total / pieces)) + 1
            for step in range(1, pieces // 2 + 1)]
    cuts = sorted(set(cuts + [count - cut for cut in cuts]))
    cuts = [cut for cut in cuts if 0 < cut < count]
    bounds = [0] + cuts + [count]
    return [fingers[a:b] for a, b in zip(bounds, bounds[1:]) if b > a]


def draw_mos_row(kind, groups):
    """groups: (bulk net, fingers) in order; each pmos group has its own n-well."""
    row = Row(kind)
    p = kind == "pmos"
    height = max(finger.w for _, fingers in groups for finger in fingers)
    row.top = snap(height + TOP_MARGIN)
    row.bottom = ROW_BOTTOM
    x = 0.0
    for index, (bulk, fingers) in enumerate(groups):
        if index:
            x += 1.8 + 2 * 0.31 if p else 0.6
        group_start = x
        for piece in split_for_taps(fingers, TAP_PITCH_MAX):
            x = draw_tap(row, x, bulk, min(height, 2.0), well=p) + 0.6
            for chain in chains(piece):
                x = draw_chain(row, chain, x, p) + 0.3
            x += 0.3
        x = draw_tap(row, x, bulk, min(height, 2.0), well=p)
        if p:
            row.box("nwell", group_start - 0.31, -0.31, x + 0.31, height + 0.31)
    row.left, row.right = 0.0, x
    return row


def draw_resistor(row, device, x):
    """Straight segments in series, joined at alternate ends on Metal1."""
    w, total = device.w, device.l
    count = max(1, math.ceil(total / RESISTOR_SEGMENT_MAX - 1e-9))
    length = snap(total / count)
    lengths = [length] * (count - 1) + [snap(total - length * (count - 1))]
    pitch = w + 1.0
    high = device.model == "rhigh"
    for index, segment in enumerate(lengths):
        x0 = x + index * pitch
        row.box("polyres", x0, 0, x0 + w, segment)
        row.box("salblock", x0 - 0.2, 0, x0 + w + 0.2, segment)
        row.box("extblock", x0 - 0.2, 0, x0 + w + 0.2, segment)
        implants = ["psd", "nsd"] if high else ["psd"]
        for layer in implants + ["extblock"]:
            row.box(layer, x0 - 0.18, -0.61, x0 + w + 0.18, segment + 0.61)
        for y0, sign in ((0.0, -1), (segment, 1)):
            row.box("gatpoly", x0, y0, x0 + w, y0 + sign * 0.43)
            row.box("cont", x0 + 0.07, y0 + sign * 0.2, x0 + w - 0.07, y0 + sign * 0.36)
            row.box("metal1", x0 + 0.02, y0 + sign * 0.13, x0 + w - 0.02, y0 + sign * 0.43)
        # joints: top after even segments, bottom after odd ones
        if index + 1 < count:
            y0 = segment if index % 2 == 0 else 0.0
            sign = 1 if index % 2 == 0 else -1
            row.box("metal1", x0 + 0.02, y0 + sign * 0.13, x0 + pitch + w - 0.02, y0 + sign * 0.43)
    centre_first = x + w / 2
    row.box("metal1", centre_first - M1_WIDTH / 2, row.bottom, centre_first + M1_WIDTH / 2, -0.13)
    row.terminals.append(Terminal(device.nets[0], centre_first, "bottom"))
    centre_last = x + (count - 1) * pitch + w / 2
    if count % 2:
        row.box("metal1", centre_last - M1_WIDTH / 2, lengths[-1] + 0.13, centre_last + M1_WIDTH / 2, row.top)
        row.terminals.append(Terminal(device.nets[1], centre_last, "top"))
    else:
        row.box("metal1", centre_last - M1_WIDTH / 2, row.bottom, centre_last + M1_WIDTH / 2, -0.13)
        row.terminals.append(Terminal(device.nets[1], centre_last, "bottom"))
    return x + (count - 1) * pitch + w


def draw_res_row(devices):
    row = Row("res")
    height = max(min(device.l, RESISTOR_SEGMENT_MAX) for device in devices)
    row.top = snap(height + 0.43 + 0.6)
    row.bottom = -1.05
    x = 0.0
    for device in devices:
        start = x
        x = draw_resistor(row, device, x)
        row.places[device.name] = (start, x)
        x += 1.2
    row.left, row.right = 0.0, x - 1.2
    return row


def via_stack(row, x, y, top_layer):
    """Vias from Metal1 up to top_layer at one point, with their pads."""
    metals = ["metal1", "metal2", "metal3", "metal4", "metal5"]
    vias = ["via1", "via2", "via3", "via4"]
    for index, metal in enumerate(metals[:metals.index(top_layer) + 1]):
        # the middle metals need a larger pad for their minimum area
        half = VIA_PAD / 2 if metal in ("metal1", top_layer) else 0.2
        row.box(metal, x - half, y - half, x + half, y + half)
        if metal != top_layer:
            row.box(vias[index], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def draw_capacitor(row, device, x):
    """A cap_cmim: bottom plate on Metal5, top plate out through TopMetal2 to an island above.

    The TopMetal1 plate stays inside the area that Magic reads as the Vmim contact, because Magic
    takes any TopMetal1 that leaves a MIM area for unrelated metal (MIM.e), as it does for the
    kit's own PCell. Magic also counts that contact area as TopMetal1 for the 30 um limit without
    slots, so a wide cap gets several plates.
    """
    w, l = device.w, device.l
    row.box("mim", x, 0, x + w, l)
    row.box("metal5", x - 0.6, -0.6, x + w + 0.6, l + 0.6)
    xs = contacts_along(w, 0.42, 0.84, 0.74)
    ys = contacts_along(l, 0.42, 0.84, 0.74)

    # top plates of at most 28 um: two Vmim columns are left out between them (Slt.c)
    strips = math.ceil((len(xs) + 2) / 24)
    kept = len(xs) - 2 * (strips - 1)
    bounds = [round(index * kept / strips) for index in range(strips + 1)]
    columns = [xs[bounds[index] + 2 * index:bounds[index + 1] + 2 * index] for index in range(strips)]
    centre = snap(x + w / 2)
    via_top = ys[-1] + 0.42 + 0.36 - 0.5
    for group in columns:
        for cx in group:
            for cy in ys:
                row.box("vmim", x + cx, cy, x + cx + 0.42, cy + 0.42)
        row.box("topmetal1", x + group[0] - 0.36, ys[0] - 0.36, x + group[-1] + 0.42 + 0.36, ys[-1] + 0.42 + 0.36)
        middle = snap(x + (group[0] + group[-1] + 0.42) / 2)
        row.box("topvia2", middle - 0.45, via_top - 0.9, middle + 0.45, via_top)
    first = snap(x + (columns[0][0] + columns[0][-1] + 0.42) / 2)
    last = snap(x + (columns[-1][0] + columns[-1][-1] + 0.42) / 2)
    row.box("topmetal2", min(first, centre) - 1.0, via_top - 1.45, max(last, centre) + 1.0, via_top + 0.55)

    # top plate out through TopMetal2 to a stack of islands above the cap
    island = snap(max(l + 1.4, ys[-1] + 0.42 + 0.36 + 1.64))
    size = 1.9
    row.box("topmetal2", centre - 1.0, via_top - 1.45, centre + 1.0, island + size)
    row.box("topmetal1", centre - size / 2, island, centre + size / 2, island + size)
    row.box("metal5", centre - size / 2, island, centre + size / 2, island + size)
    middle = island + size / 2
    row.box("topvia2", centre - 0.45, middle - 0.45, centre + 0.45, middle + 0.45)
    row.box("topvia1", centre - 0.21, middle - 0.21, centre + 0.21, middle + 0.21)
    via_stack(row, centre, middle, "metal5")
    row.box("metal1", centre - M1_WIDTH / 2, middle, centre + M1_WIDTH / 2, row.top)
    row.terminals.append(Terminal(device.nets[0], centre, "top"))

    # bottom plate: a Metal5 tab below the plate
    row.box("metal5", centre - 0.6, -1.6, centre + 0.6, -0.6)
    via_stack(row, centre, -1.2, "metal5")
    row.box("metal1", centre - M1_WIDTH / 2, row.bottom, centre + M1_WIDTH / 2, -1.2)
    row.terminals.append(Terminal(device.nets[1], centre, "bottom"))
    return x + w


def draw_cap_row(devices):
    row = Row("caps")
    height = max(device.l for device in devices)
    row.top = snap(height + 1.4 + 1.9 + 0.6)
    row.bottom = -2.0
    x = 0.0
    for device in devices:
        start = x + 0.6
        x = draw_capacitor(row, device, start)
        row.places[device.name] = (start, x)
        x += 0.6 + 2.0
    row.left, row.right = 0.0, x - 2.0
    return row


# placement patterns

def interleave(devices, rows):
    """Fingers of each device spread over the rows and mirrored about the row's middle.

    A device's fingers go to the rows in pairs, so that each row holds it an even number of times
    where the count allows. Each half row takes the devices' fingers two at a time, spread in
    proportion to their counts; an odd finger that remains sits in the middle.
    """
    shares = {}
    start = 0
    for device in devices:
        pairs, single = divmod(device.ng, 2)
        base, extra = divmod(pairs, rows)
        counts = [2 * base] * rows
        for step in range(extra):
            counts[(start + step) % rows] += 2
        if single:
            counts[(start + extra) % rows] += 1
        start = (start + extra + single) % rows
        shares[device.name] = counts

    result = []
    for row_index in range(rows):
        units, middle = [], []
        for device in devices:
            share = shares[device.name][row_index]
            half = share // 2
            pairs, single = divmod(half, 2)
            count = pairs + single
            for unit in range(count):
                size = 1 if (single and unit == count - 1) else 2
                units.append(((unit + 0.5) / count, device, size))
            if share % 2:
                middle.append(device)
        units.sort(key=lambda unit: unit[0])
        left = [fingers_of(device)[0] for _, device, size in units for _ in range(size)]
        centre = [fingers_of(device)[0] for device in middle]
        result.append(left + centre + left[::-1])
    return result


def build_rows(placement, devices):
    used = []
    rows = []

    models = {"caps": "cap_cmim", "nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

    def take(name, kind):
        if name not in devices:
            raise SystemExit(f"gm_cell.py: placement names {name}, which the netlist does not hold")
        device = devices[name]
        expected = ("rppd", "rhigh") if kind == "res" else (models[kind],)
        if device.model not in expected:
            raise SystemExit(f"gm_cell.py: {name} is {device.model}, placed in a {kind} row")
        used.append(name)
        return device

    for kind, spec, axis, flip in placement:
        count = len(rows)
        if kind == "caps":
            rows.append(draw_cap_row([take(name, kind) for name in spec]))
        elif kind == "res":
            rows.append(draw_res_row([take(name, kind) for name in spec]))
        elif isinstance(spec, tuple) and spec[0] == "array":
            members = [take(name, kind) for name in spec[1]]
            bulk = {device.nets[3] for device in members}
            if len(bulk) != 1:
                raise SystemExit(f"gm_cell.py: the array of {spec[1]} has more than one bulk net")
            bulk = bulk.pop()
            for fingers in interleave(members, spec[2]):
                ends = dummy(bulk, fingers[0].w, fingers[0].l), dummy(bulk, fingers[-1].w, fingers[-1].l)
                rows.append(draw_mos_row(kind, [(bulk, [ends[0]] + fingers + [ends[1]])]))
        elif isinstance(spec, tuple) and spec[0] == "abba":
            a, b = take(spec[1], kind), take(spec[2], kind)
            fa, fb = fingers_of(a), fingers_of(b)
            half_a = len(fa) // 2
            well_a, well_b = a.nets[3], b.nets[3]
            groups = [
                (well_a, [dummy(well_a, fa[0].w, fa[0].l)] + fa[:half_a]),
                (well_b, fb),
                (well_a, fa[half_a:] + [dummy(well_a, fa[0].w, fa[0].l)]),
            ]
            rows.append(draw_mos_row(kind, groups))
        else:
            groups = []
            for name in spec:
                device = take(name, kind)
                bulk = device.nets[3]
                if groups and groups[-1][0] == bulk:
                    groups[-1][1].extend(fingers_of(device))
                else:
                    groups.append((bulk, fingers_of(device)))
            rows.append(draw_mos_row(kind, groups))

        if axis:
            if axis not in rows[-1].places:
                raise SystemExit(f"gm_cell.py: the axis {axis} is not in its row")
            rows[-1].axis = sum(rows[-1].places[axis]) / 2
        if flip:
            for row in rows[count:]:
                row.flip()

    missing = sorted(set(devices) - set(used))
    twice = sorted({name for name in used if used.count(name) > 1})
    if missing or twice:
        raise SystemExit(f"gm_cell.py: placement leaves out {missing} and places twice {twice}")
    return rows


# wiring

def mirrored_nets(devices):
    """{net of the p side: its twin} from pairs of devices named alike but for a p in place of an n."""
    twins, clashes = {}, set()
    for name, device in devices.items():
        for index, letter in enumerate(name):
            other = devices.get(name[:index] + "n" + name[index + 1:]) if letter == "p" else None
            if other is None or (other.model, other.w, other.l, other.ng) != (device.model, device.w, device.l, device.ng):
                continue
            for left, right in zip(device.nets, other.nets):
                if left != right:
                    if twins.get(left, right) != right:
                        clashes.add(left)
                    twins[left] = right
    return {left: right for left, right in twins.items() if left not in clashes and right not in twins}


def track_width(net):
    return POWER_WIDTH if net in SUPPLY else TRACK_WIDTH


def assemble(rows, ports, twins, cell):
    """Stacks the rows, gives each channel its tracks and each shared net its trunk.

    Twin nets of the two halves get mirrored trunks and neighbouring tracks, and the supplies a
    trunk on each side, so that the wiring of the two halves matches.
    """
    twin_of = {**twins, **{right: left for left, right in twins.items()}}

    def order(net):
        base = min(net, twin_of.get(net, net), key=lambda name: name not in twins)
        return (base, net != base)

    def nested(nets):
        """Channel order: the left twins, the nets without a twin, then the right twins in reverse."""
        lefts = sorted(net for net in nets if net in twins)
        rights = sorted((net for net in nets if net in twin_of and net not in twins), key=order, reverse=True)
        return lefts + sorted(net for net in nets if net not in twin_of) + rights

    # channels: below row 0, between rows, above the last
    plan = []  # per channel: (lower nets, upper nets)
    for index in range(len(rows) + 1):
        lower = rows[index - 1] if index > 0 else None
        upper = rows[index] if index < len(rows) else None
        lower_nets = nested({t.net for t in lower.terminals if t.side == "top"}) if lower else []
        upper_nets = nested({t.net for t in upper.terminals if t.side == "bottom"}) if upper else []
        plan.append((lower_nets, upper_nets))

    tracks = []  # (net, y, channel, upper sub-channel)
    offsets = []
    y = 0.0
    for index, (lower_nets, upper_nets) in enumerate(plan):
        y += 0.5
        for upper, group in ((False, lower_nets), (True, upper_nets)):
            if upper and lower_nets and upper_nets:
                y += 0.8
            for number, net in enumerate(group):
                width = track_width(net)
                y += width / 2 + (METAL_SPACE if number else 0)
                tracks.append((net, snap(y), index, upper))
                y += width / 2
        y += 0.5
        if index < len(rows):
            offsets.append(snap(y - rows[index].bottom))
            y = offsets[-1] + rows[index].top

    # rows centred on the axis
    shifts = [snap(-(row.left + row.right) / 2 if row.axis is None else -row.axis) for row in rows]

    # terminal positions
    channel_of = {}
    for index, row in enumerate(rows):
        for terminal in row.terminals:
            channel = index if terminal.side == "bottom" else index + 1
            channel_of.setdefault((terminal.net, channel, terminal.side == "bottom"), []).append(terminal.x + shifts[index])

    # trunks: nets in more than one channel, and every port
    presence = {}
    for net, y_track, channel, upper in tracks:
        presence.setdefault(net, []).append(y_track)
    trunk_nets = [net for net in sorted(presence) if len(presence[net]) > 1 or net in ports]
    missing_ports = [port for port in ports if port not in presence]
    if missing_ports:
        raise SystemExit(f"gm_cell.py: ports with no device terminal: {missing_ports}")

    # ports and supplies: trunks beside the device rows, over the capacitors and clear of their via stacks
    devices_only = [(row, shift) for row, shift in zip(rows, shifts) if row.kind != "caps"]
    left_edge = min(row.left + shift for row, shift in devices_only)
    right_edge = max(row.right + shift for row, shift in devices_only)
    stacks = [(terminal.x + shift - 0.5, terminal.x + shift + 0.5, offset + row.bottom, offset + row.top)
              for row, shift, offset in zip(rows, shifts, offsets) if row.kind == "caps" for terminal in row.terminals]
    edge_nets = [net for net in sorted(trunk_nets, key=order) if net in ports or net in SUPPLY]
    sides = {"left": [], "right": []}
    for net in edge_nets:
        if net in SUPPLY:
            sides["left"].append(net)
            sides["right"].append(net)
        elif net in twins or (net in twin_of and twin_of[net] not in edge_nets):
            sides["left"].append(net)
        elif net in twin_of:
            sides["right"].append(net)
    for net in edge_nets:
        if net not in SUPPLY and net not in twin_of:
            sides[min(sides, key=lambda side: len(sides[side]))].append(net)
    trunk_x = {}
    for which, sign, edge in (("left", -1, left_edge), ("right", 1, right_edge)):
        x = edge + sign * 1.5
        for net in sides[which]:
            width = track_width(net)
            near, far = sorted((x, x + sign * (width + 2 * METAL_SPACE)))
            for low, high, _, _ in sorted(stacks, key=lambda stack: sign * stack[0]):
                if near < high and low < far:
                    x = high if sign > 0 else low
                    near, far = sorted((x, x + sign * (width + 2 * METAL_SPACE)))
            x += sign * (width / 2 + METAL_SPACE)
            trunk_x.setdefault(net, []).append(snap(x))
            x += sign * (width / 2 + METAL_SPACE) - sign * METAL_SPACE

    # other shared nets: a trunk among their own terminals, where no other trunk or via stack is
    taken = list(stacks)

    def free(net, x):
        width = track_width(net)
        low, high = min(presence[net]) - 0.6, max(presence[net]) + 0.6
        if any(abs(x - via) < 0.5 for (name, _, _), values in channel_of.items() if name == net for via in values):
            return False
        return not any(x - width / 2 - METAL_SPACE < x1 and x0 < x + width / 2 + METAL_SPACE and low < y1 and y0 < high
                       for x0, x1, y0, y1 in taken)

    def claim(net, x):
        width = track_width(net)
        trunk_x[net] = [snap(x)]
        taken.append((x - width / 2, x + width / 2, min(presence[net]) - 0.3, max(presence[net]) + 0.3))

    local = [net for net in sorted(trunk_nets, key=order) if net not in edge_nets]
    for net in local:
        if net in trunk_x:
            continue
        xs = sorted(x for (name, _, _), values in channel_of.items() if name == net for x in values)
        wanted = xs[len(xs) // 2]
        twin = twins.get(net) if twins.get(net) in local else None
        for step in range(1200):
            x = snap(wanted + (step + 1) // 2 * 0.28 * (1 if step % 2 else -1))
            if twin and abs(x) < 1.0:
                continue
            if free(net, x) and (twin is None or free(twin, -x)):
                claim(net, x)
                if twin:
                    claim(twin, -x)
                break
        else:
            raise SystemExit(f"gm_cell.py: no room for the trunk of {net}")

    def box(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                 layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))

    # rows
    for row, shift, offset in zip(rows, shifts, offsets):
        for layer, x0, y0, x1, y1 in row.shapes:
            box(layer, x0 + shift, y0 + offset, x1 + shift, y1 + offset)

    # tracks and stubs
    for net, y_track, channel, upper in tracks:
        xs = channel_of.get((net, channel, upper), [])
        width = track_width(net)
        span = xs + trunk_x.get(net, [])
        box("metal2", min(span) - 0.3, y_track - width / 2, max(span) + 0.3, y_track + width / 2)
        if upper:
            edge = rows[channel].bottom + offsets[channel]
        else:
            edge = rows[channel - 1].top + offsets[channel - 1]
        for x in xs:
            box("metal1", x - M1_WIDTH / 2, edge, x + M1_WIDTH / 2, y_track)
            box("metal1", x - VIA_PAD / 2, y_track - VIA_PAD / 2, x + VIA_PAD / 2, y_track + VIA_PAD / 2)
            box("via1", x - VIA / 2, y_track - VIA / 2, x + VIA / 2, y_track + VIA / 2)
        for x in trunk_x.get(net, []):
            box("via2", x - VIA / 2, y_track - VIA / 2, x + VIA / 2, y_track + VIA / 2)

    # trunks and port labels
    for net, xs in trunk_x.items():
        width = track_width(net)
        ys = presence[net]
        for x in xs:
            box("metal3", x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)
        x = xs[0]
        if net in ports:
            cell.add(gdstk.Label(net, (x, snap((min(ys) + max(ys)) / 2)), layer=PIN_TEXT[0], texttype=PIN_TEXT[1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(ROOT / "cells" / "gm_cell.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "gm_cell.gds"))
    args = parser.parse_args()

    ports, devices = read_netlist(args.netlist, "gm_cell")
    rows = build_rows(PLACEMENT, devices)
    library = gdstk.Library("modilp", unit=1e-6, precision=1e-9)
    cell = library.new_cell("gm_cell")
    assemble(rows, ports, mirrored_nets(devices), cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"gm_cell.py: {args.out}: {len(devices)} instances, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
