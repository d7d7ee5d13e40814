#!/usr/bin/env python3
"""int1 layout generator"""

import fnmatch
import itertools
import math
import re
import sys
from pathlib import Path

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
ORDER = ["nmos", "pmos", "rppd", "cmim"]
TAPS = {"nmos": "ptap1", "pmos": "ntap1", "rppd": "ptap1"}  # the guard ring of a matched group; a MIM row has none

# Matched groups. Each is drawn inside its own guard ring, its members nested about one centre, the first innermost.
# Two twins of one size are drawn common-centroid; the units of any other member are split evenly to the two sides.
# Names are fnmatch patterns, and absent devices are left out.
GROUPS = [
    [("XM1", "XM2")],                                 # input pair
    [("XMB",), ("XMT1", "XMT2")],                     # pair tails about their bias diode
    [("XMKR",), ("XMS1", "XMS2"), ("XMK1", "XMK2")],  # output sinks and their cascodes, about the cascode replica
    [("XMR",), ("XMSP", "XMSN")],                     # CMFB sense pair about its reference side
    [("XMF1", "XMF2"), ("XMG1", "XMG2")],             # fold sources and their CMFB shares
    [("XMCR",), ("XMC1", "XMC2")],                    # PMOS cascodes about their replica
    [("XM5", "XM6"), ("XM7", "XM8"), ("XM9?",)],      # NRL diodes and cross pair, between the halves of the head stack
    [("XRD1", "XRD2")], [("XRT1", "XRT2")], [("XRS1", "XRS2")],  # degeneration, tail and sink resistors
    [("XRF1", "XRF2")], [("XRG1", "XRG2")], [("XRP1", "XRP2")],  # fold, CMFB-share and bias-string resistors
    [("XC1A", "XC1B"), ("XCCP", "XCCN")],             # C1's anti-parallel halves inside the common-mode pair
]

# Placement, in um
ROW_WIDTH = 420.0
UNIT_WIDTH = 200.0
SEGMENT_MAX = 100.0
GRID = 0.005
TRACK_PITCH = 0.8
WIRE = 0.3
VIA = 0.19
BUS_PITCH = 0.8
RING_MARGIN = 4.0
GAP = {"nmos": 1.5, "pmos": 1.5, "rppd": 1.5, "cmim": 6.0}  # between units; a PMOS unit with its own well takes 4.5
RING_SPACE = 1.5  # from a guard ring's inner edge to the units
BLOCK_GAP = 3.5   # between the guard rings of one row

# GDS layers of SG13G2
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}


class NetlistError(RuntimeError):
    pass


def value(text):
    """A SPICE number such as 2u or 0.13u, in its base unit."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def read_subckt(path, name):
    """Ports and devices of one subcircuit, as (ports, [(instance, kind, nets, parameters)])."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    ports = None
    devices = []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if head == ".ends":
            break
        if head.startswith("."):
            continue
        if not head.startswith("x"):
            raise NetlistError(f"{name}: cannot draw the element {words[0]}")
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not positional or positional[-1] not in KINDS:
            raise NetlistError(f"{name}: {words[0]} is no kit device")
        kind = KINDS[positional[-1]]
        nets = positional[:-1]
        expected = {"nmos": 4, "pmos": 4, "rppd": 3, "cmim": 2}[kind]
        if len(nets) != expected:
            raise NetlistError(f"{name}: {words[0]} has {len(nets)} nets, not {expected}")
        for key in {"nmos": ("w", "l", "ng"), "pmos": ("w", "l", "ng"), "rppd": ("w", "l"),
                    "cmim": ("w", "l")}[kind]:
            if key not in parameters:
                raise NetlistError(f"{name}: {words[0]} gives no {key}")
        devices.append((words[0], kind, nets, parameters))
    else:
        if ports is None:
            raise NetlistError(f"{path} holds no subcircuit {name}")
        raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    if ports is None:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    if not devices:
        raise NetlistError(f"{path}: subcircuit {name} holds no device")
    return ports, devices


def snap(number):
    return round(round(number / GRID) * GRID, 6)


def segments(length, even=False):
    """Equal series segments of a resistor body, each on the grid and at most SEGMENT_MAX, summing to length.

    A resistor of a matched pair takes an even count, two or more, so that its segments can be placed ABBA."""
    if length <= 0:
        raise NetlistError(f"resistor length {length} is not positive")
    count = max(1, math.ceil(length / SEGMENT_MAX - 1e-9))
    if even:
        count = max(2, count + count % 2)
    piece = snap(length / count)
    parts = [piece] * (count - 1)
    parts.append(snap(length - piece * (count - 1)))
    return parts


def units(width_um, length_um, fingers):
    """Split a transistor into parallel units no wider than UNIT_WIDTH, as (unit width, fingers) each."""
    if fingers < 1:
        raise NetlistError("a transistor needs one finger or more")
    pitch = length_um + 0.38
    for count in range(1, fingers + 1):
        if fingers % count == 0 and (fingers // count) * pitch + 0.3 <= UNIT_WIDTH:
            return [(snap(width_um / count), fingers // count)] * count
    return [(snap(width_um / fingers), 1)] * fingers


def pair_units(width_um, length_um, fingers):
    """Equal units of one twin of a matched pair: four if the fingers allow, else two, else one finger each."""
    pitch = length_um + 0.38
    counts = [n for n in range(1, fingers + 1) if fingers % n == 0 and (fingers // n) * pitch + 0.3 <= UNIT_WIDTH]
    counts = counts or [fingers]
    count = next((n for n in counts if n % 4 == 0), next((n for n in counts if n % 2 == 0), counts[-1]))
    return [(snap(width_um / count), fingers // count)] * count


def common_centroid(count):
    """Order of two twins' units, count each, as A and B: ABBA and BAAB blocks in turn, so that the two centroids
    coincide (and, for a multiple of four, their second moments too). An odd count puts one AB in the middle."""
    order = "".join("ABBA" if block % 2 == 0 else "BAAB" for block in range(count // 2))
    if count % 2:
        order = order[:len(order) // 2] + "AB" + order[len(order) // 2:]
    return order


def nest(inner, outer):
    """The outer sequence split at its middle, wrapped around the inner one."""
    half = len(outer) // 2
    return outer[:half] + inner + outer[half:]


def sizes_of(kind, parameters):
    """A device's sizes in um, with the finger count of a MOS."""
    width, length = value(parameters["w"]) * 1e6, value(parameters["l"]) * 1e6
    return (width, length, int(parameters["ng"])) if kind in ("nmos", "pmos") else (width, length)


def pieces(device):
    """Entries (kind, nets, sizes) of one device drawn alone: MOS units, one resistor or one capacitor."""
    _, kind, nets, parameters = device
    sizes = sizes_of(kind, parameters)
    if kind in ("nmos", "pmos"):
        return [(kind, nets, (width, sizes[1], fingers)) for width, fingers in units(*sizes)]
    return [(kind, nets, sizes)]


def twin_parts(device):
    """Equal entries of one twin of a matched pair: MOS units, resistor segments in series joined through
    nets of their own (NAME_1, ...), or two halves of a capacitor side by side."""
    name, kind, nets, parameters = device
    sizes = sizes_of(kind, parameters)
    if kind in ("nmos", "pmos"):
        return [(kind, nets, (width, sizes[1], fingers)) for width, fingers in pair_units(*sizes)]
    width, length = sizes
    if kind == "rppd":
        parts = segments(length, even=True)
        chain = [nets[0]] + [f"{name}_{k}" for k in range(1, len(parts))] + [nets[1]]
        return [(kind, [chain[k], chain[k + 1], nets[2]], (width, part)) for k, part in enumerate(parts)]
    return [(kind, nets, (snap(width / 2), length))] * 2


def twins(found):
    """Whether the devices found are two of one kind and one size."""
    return len(found) == 2 and found[0][1] == found[1][1] and (
        sizes_of(found[0][1], found[0][3]) == sizes_of(found[1][1], found[1][3]))


def centroid(tagged, name):
    """The centre in um of one device's units along a row of (name, entry), as the row placer spaces them."""
    x, total, count = 0.0, 0.0, 0
    for tag, (kind, _, sizes) in tagged:
        width = footprint(kind, sizes)[0] + GAP[kind]
        if tag == name:
            total, count = total + x + width / 2, count + 1
        x += width
    return total / count


def member_order(found, inner):
    """Tagged entries (name, entry) of one member of a group nested around the inner ones.

    Two twins of one size are drawn common-centroid. Where their unit count is odd no order makes the centroids
    meet, so every order of their units is tried, nested as drawn, and the one whose centroids come closest is
    kept. Any other member is one device after another, split at its middle to the two sides."""
    if not twins(found):
        return nest(inner, [(device[0], entry) for device in found for entry in pieces(device)])
    (a, b), parts = (device[0] for device in found), [twin_parts(device) for device in found]
    count = len(parts[0])
    orders = [common_centroid(count)]
    if count % 2 and count <= 7:
        orders += ["".join("A" if k in chosen else "B" for k in range(2 * count))
                   for chosen in itertools.combinations(range(2 * count), count)]

    def arranged(order):
        taken = {"A": iter(parts[0]), "B": iter(parts[1])}
        return nest(inner, [(a if letter == "A" else b, next(taken[letter])) for letter in order])
    return min((arranged(order) for order in orders), key=lambda tagged: abs(centroid(tagged, a) - centroid(tagged, b)))


def group_entries(group, devices, used):
    """A matched group's tagged entries (name, entry) in placement order, its members nested about one centre.
    Marks the devices used."""
    tagged = []
    for patterns in group:
        found = [device for pattern in patterns for device in devices
                 if fnmatch.fnmatchcase(device[0].upper(), pattern) and device[0].upper() not in used]
        used.update(device[0].upper() for device in found)
        if found:
            tagged = member_order(found, tagged)
    if len({entry[0] for _, entry in tagged}) > 1:
        raise NetlistError(f"the matched group {group} mixes kinds of device")
    return tagged


def twin_gaps(group, tagged):
    """The centroid gap in um of each pair that a group names, as {"A/B": gap}."""
    names = {name.upper(): name for name, _ in tagged}
    return {f"{names[a]}/{names[b]}": abs(centroid(tagged, names[a]) - centroid(tagged, names[b]))
            for a, b in (member for member in group if len(member) == 2) if a in names and b in names}


def footprint(kind, sizes, tapped=False):
    """Width and height of one unit as the row placer counts them, before the gap to the next."""
    if kind in ("nmos", "pmos"):
        width, length, fingers = sizes
        return fingers * (length + 0.38) + 0.3 + 4.0 + (1.5 if tapped else 0.0), width / fingers + 2.2
    width, length = sizes
    if kind == "rppd":
        return len(segments(length)) * (width + 1.6) + 1.0, max(segments(length)) + 0.7
    return width + 6.0, length + 1.0


def partner(name):
    """The name of a device's matched twin: 1 and 2, 5 and 6 or 7 and 8, P and N."""
    last = name[-1]
    if last.isdigit() and int(last) % 2 == 1:
        return name[:-1] + str(int(last) + 1)
    if last.isdigit() and int(last) % 2 == 0 and last != "0":
        return name[:-1] + str(int(last) - 1)
    swaps = {"P": "N", "N": "P"}
    if last.upper() in swaps and len(name) > 2:
        return name[:-1] + swaps[last.upper()]
    return None


def interleave(items):
    """MOS units in placement order, each matched pair split into halves and placed ABBA.

    A pair is two devices of one kind and one size whose names differ only as partner() says.
    A pair with an odd finger count is placed side by side (AB).
    """
    by_name = {item[0].upper(): item for item in items}
    placed = set()
    order = []
    for name, kind, nets, parameters in items:
        if name.upper() in placed:
            continue
        width, length = value(parameters["w"]) * 1e6, value(parameters["l"]) * 1e6
        fingers = int(parameters["ng"])
        twin_name = partner(name.upper())
        twin = by_name.get(twin_name) if twin_name else None
        if twin and twin_name not in placed and twin[1] == kind and all(
                twin[3].get(key) == parameters.get(key) for key in ("w", "l", "ng")):
            pieces = units(width, length, fingers)
            if len(pieces) == 1 and fingers % 2 == 0:
                pieces = [(snap(width / 2), fingers // 2)] * 2
            for index, (unit_width, unit_fingers) in enumerate(pieces):
                first, second = (nets, twin[2]) if index % 2 == 0 else (twin[2], nets)
                order.append((unit_width, length, unit_fingers, first))
                order.append((unit_width, length, unit_fingers, second))
            placed.update({name.upper(), twin_name})
            continue
        for unit_width, unit_fingers in units(width, length, fingers):
            order.append((unit_width, length, unit_fingers, nets))
        placed.add(name.upper())
    return order


def um(number):
    return f"{snap(number):g}u"


class Drawing:
    """Shapes of the top cell, with the PCells and the nets of every strap."""

    def __init__(self, pya):
        self.pya = pya
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("int1")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.straps = []

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layers[layer]).insert(
            self.pya.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def pcell(self, name, parameters, x, y, rotate=False):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise NetlistError(f"the kit has no PCell {name}")
        transform = self.pya.DCplxTrans(1.0, 90.0 if rotate else 0.0, False, x, y)
        self.top.insert(self.pya.DCellInstArray(cell.cell_index(), transform))
        return cell.dbbox()

    def via1_up(self, net, x, y):
        """A Via1 on Metal1 at (x, y), starting a Metal2 strap."""
        self.square("Via1", x, y, VIA)
        self.square("Metal1", x, y, 0.39)
        self.straps.append((net, x, y, "Metal2"))


def draw_mos(drawing, kind, nets, width, length, fingers, x0, y0, tapped=True):
    """One MOS unit with its gate strap, S and D bars and, for a tapped PMOS, its own well and tap.
    Returns the right edge."""
    drain, gate, source, body = nets
    finger = width / fingers
    pitch = length + 0.38
    left = x0 + 1.8
    drawing.pcell(kind, {"w": um(width), "l": um(length), "ng": str(fingers)}, left, y0)
    right = left + fingers * pitch + 0.3
    stripes = [left + 0.15 + k * pitch for k in range(fingers + 1)]

    # join the gate fingers above the channel
    bar_bottom, bar_top = y0 + finger + 0.5, y0 + finger + 0.9
    for k in range(fingers):
        xg = left + 0.34 + k * pitch
        drawing.box("GatPoly", xg, y0 + finger, xg + length, bar_top)
    drawing.box("GatPoly", x0 - 0.25, bar_bottom, left + 0.34 + (fingers - 1) * pitch + length, bar_top)
    gate_y = (bar_bottom + bar_top) / 2
    drawing.square("GatPoly", x0, gate_y, 0.5)
    drawing.square("Cont", x0, gate_y, 0.16)
    drawing.square("Metal1", x0, gate_y, 0.4)
    drawing.via1_up(gate, x0, gate_y)

    # join the sources below
    source_y = y0 - 0.85
    for x in stripes[0::2]:
        drawing.box("Metal1", x - 0.08, source_y, x + 0.08, y0 + finger / 2)
    drawing.box("Metal1", x0 + 0.9 - 0.15, source_y - 0.15, stripes[-1 if fingers % 2 == 0 else -2] + 0.08,
                source_y + 0.15)
    drawing.via1_up(source, x0 + 0.9, source_y)

    # join the drains above the gate bar
    drain_y = y0 + finger + 1.45
    drain_x = right + 0.9
    for x in stripes[1::2]:
        drawing.box("Metal1", x - 0.08, y0 + finger / 2, x + 0.08, drain_y + 0.15)
    drawing.box("Metal1", stripes[1] - 0.08, drain_y - 0.15, drain_x + 0.15, drain_y + 0.15)
    drawing.via1_up(drain, drain_x, drain_y)
    edge = drain_x + 0.5

    # tap the well along the whole unit, below the source bar, unless a guard ring taps a shared well
    if kind == "pmos" and tapped:
        tap_left = x0 - 1.4
        drawing.pcell("ntap1", {"w": um(edge - tap_left), "l": "1u"}, tap_left, y0 - 2.5)
        drawing.via1_up(body, x0 - 0.9, y0 - 2.0)
        drawing.box("NWell", tap_left - 0.5, y0 - 3.0, edge + 0.5, y0 + finger + 2.1)
    elif kind == "nmos" and body != "VSS":
        raise NetlistError(f"an NMOS body on {body}; only VSS is tied here")
    return edge


def draw_resistor(drawing, nets, width, length, x0, y0):
    """A resistor as series segments joined alternately at the top and the bottom. Returns the right edge."""
    plus, minus, body = nets
    if body != "VSS":
        raise NetlistError(f"a resistor body on {body}; only VSS is tied here")
    parts = segments(length)
    pitch = width + 1.6
    x = x0
    ends = []
    for index, part in enumerate(parts):
        drawing.pcell("rppd", {"w": um(width), "l": um(part), "b": "0"}, x, y0)
        ends.append((x, y0 - 0.28, y0 + part + 0.28))
        x += pitch

    # chain the segments
    for index in range(len(parts) - 1):
        (xa, bottom_a, top_a), (xb, bottom_b, top_b) = ends[index], ends[index + 1]
        y = top_a if index % 2 == 0 else bottom_a
        drawing.box("Metal1", xa + 0.02, y - 0.15, xb + width - 0.02, y + 0.15)

    # strap the two free ends
    first_x, first_bottom, _ = ends[0]
    last_x, last_bottom, last_top = ends[-1]
    last_y = last_bottom if len(parts) % 2 == 0 else last_top
    # one segment's two straps would meet, so its top one stands 0.8 um to the right on a Metal1 bar
    shift = 0.8 if len(parts) == 1 else 0.0
    drawing.via1_up(plus, first_x + width / 2, first_bottom)
    drawing.via1_up(minus, last_x + width / 2 + shift, last_y)
    drawing.box("Metal1", last_x + width / 2, last_y - 0.195, last_x + width / 2 + shift + 0.195, last_y + 0.195)
    return max(x - 1.6 + 0.5, last_x + width / 2 + shift + 0.5)


def draw_cap(drawing, nets, width, length, x0, y0):
    """A MIM capacitor with its top plate (TopMetal1) and bottom plate (Metal5) strapped upward."""
    top_plate, bottom_plate = nets
    drawing.pcell("cmim", {"w": um(width), "l": um(length)}, x0, y0)
    drawing.straps.append((bottom_plate, x0 + 1.0, y0 + length + 0.3, "Metal5"))
    drawing.straps.append((top_plate, x0 + width - 2.0, y0 + length - 1.0, "TopMetal1"))
    return x0 + width + 0.6


def draw_entry(drawing, entry, x, y, tapped):
    """One unit of any kind at x, y. Returns its right edge."""
    kind, nets, sizes = entry
    if kind in ("nmos", "pmos"):
        return draw_mos(drawing, kind, nets, *sizes, x, y, tapped)
    if kind == "rppd":
        return draw_resistor(drawing, nets, *sizes, x, y)
    return draw_cap(drawing, nets, *sizes, x, y)


def ring(drawing, tap, left, bottom, right, top):
    """A tie ring 1 um wide whose outer edge is the box given: four tap PCells under one Metal1 frame.

    The side segments stop 0.4 um short of the top and bottom ones, because their end contacts can otherwise
    fall within the contact space of those segments."""
    drawing.pcell(tap, {"w": um(right - left), "l": "1u"}, left, bottom)
    drawing.pcell(tap, {"w": um(right - left), "l": "1u"}, left, top - 1.0)
    drawing.pcell(tap, {"w": "1u", "l": um(top - bottom - 2.8)}, left, bottom + 1.4)
    drawing.pcell(tap, {"w": "1u", "l": um(top - bottom - 2.8)}, right - 1.0, bottom + 1.4)
    inset = 0.08
    drawing.box("Metal1", left + inset, bottom + inset, right - inset, bottom + 1.0 - inset)
    drawing.box("Metal1", left + inset, top - 1.0 + inset, right - inset, top - inset)
    drawing.box("Metal1", left + inset, bottom + inset, left + 1.0 - inset, top - inset)
    drawing.box("Metal1", right - 1.0 + inset, bottom + inset, right - inset, top - inset)


def guard_ring(drawing, kind, net, left, bottom, right, top):
    """A matched group's guard ring, strapped to its net at the top left; a PMOS group's ring taps one well."""
    ring(drawing, TAPS[kind], left, bottom, right, top)
    drawing.via1_up(net, left + 0.5, top - 0.5)
    if kind == "pmos":
        drawing.box("NWell", left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)


def pack(blocks, kind, ringed):
    """Blocks of entries in rows no wider than ROW_WIDTH where they allow, as (kind, ringed, [block, ...])."""
    tapped = kind == "pmos" and not ringed
    rows, row, x = [], [], 0.0
    for block in blocks:
        width = sum(footprint(entry[0], entry[2], tapped)[0] + GAP[kind] + (3.0 if tapped else 0.0) for entry in block)
        width += 2 * (1.0 + RING_SPACE) + BLOCK_GAP if ringed and kind in TAPS else 0.0
        if row and x + width > ROW_WIDTH:
            rows.append((kind, ringed, row))
            row, x = [], 0.0
        row.append(block)
        x += width
    return rows + ([(kind, ringed, row)] if row else [])


def stack(drawing, x, y, source):
    """Vias from a strap's layer down to the Metal3 track at (x, y)."""
    if source == "Metal2":
        drawing.square("Via2", x, y, VIA)
        drawing.square("Metal2", x, y, 0.39)
        return
    if source == "TopMetal1":
        drawing.square("TopVia1", x, y, 0.42)
        drawing.square("TopMetal1", x, y, 1.64)
        drawing.square("Metal5", x, y, 0.84)
    drawing.square("Via4", x, y, VIA)
    drawing.square("Metal5", x, y, 0.5)
    drawing.square("Metal4", x, y, 0.5)
    drawing.square("Via3", x, y, VIA)


def draw(netlist, gds, pya):
    ports, devices = read_subckt(netlist, "int1")
    drawing = Drawing(pya)

    # collect the nets for the bus; the joints inside a resistor get local tracks only
    nets = list(ports)
    for _, kind, device_nets, _ in devices:
        for net in device_nets:
            if net not in nets:
                nets.append(net)
    bus_x = {net: 2.0 + index * BUS_PITCH for index, net in enumerate(nets)}
    row_left = 2.0 + len(nets) * BUS_PITCH + 3.0

    # sort the devices into rows by kind: the matched groups in their rings, then the rest
    used = set()
    tagged = [(group, group_entries(group, devices, used)) for group in GROUPS]
    groups = [[entry for _, entry in entries] for _, entries in tagged if entries]
    gaps = {pair: gap for group, entries in tagged for pair, gap in twin_gaps(group, entries).items()}
    rows = []
    for kind in ORDER:
        rows += pack([entries for entries in groups if entries[0][0] == kind], kind, True)
        items = [device for device in devices if device[1] == kind and device[0].upper() not in used]
        if kind in ("nmos", "pmos"):
            entries = [(kind, device_nets, (width, length, fingers))
                       for width, length, fingers, device_nets in interleave(items)]
        else:
            entries = [entry for device in items for entry in pieces(device)]
        rows += pack([[entry] for entry in entries], kind, False)

    # place each row with its channel above
    y = 0.0
    track_ys = {}
    span = 0.0
    for kind, ringed, blocks in rows:
        start = len(drawing.straps)
        tapped = kind == "pmos" and not ringed
        guarded = ringed and kind in TAPS
        height = max(footprint(entry[0], entry[2])[1] for block in blocks for entry in block)
        if guarded:
            y_device = y + 1.0 + RING_SPACE + 1.1
        else:
            y_device = y + {"nmos": 3.4, "pmos": 3.5, "rppd": 1.0, "cmim": 1.2}[kind]
        x = row_left
        for block in blocks:
            left = x
            x += 1.0 + RING_SPACE if guarded else 0.0
            for entry in block:
                edge = draw_entry(drawing, entry, x, y_device, tapped)
                x = edge + GAP[kind] + (3.0 if tapped else 0.0)
            if guarded:
                bodies = {entry[1][-1] for entry in block} if kind == "pmos" else {"VSS"}
                if len(bodies) > 1:
                    raise NetlistError(f"a matched PMOS group has bodies on {sorted(bodies)}; one well needs one")
                right = edge + RING_SPACE - 0.5 + 1.0
                guard_ring(drawing, kind, bodies.pop(), left, y, right, y_device + height + RING_SPACE + 0.5)
                x = right + BLOCK_GAP
        span = max(span, x)

        # tie the substrate under an NMOS row that has no guard rings
        if kind == "nmos" and not ringed:
            tie_left = row_left - 1.5
            drawing.pcell("ptap1", {"w": um(x - tie_left), "l": "1u"}, tie_left, y)
            drawing.via1_up("VSS", row_left - 1.0, y + 0.5)

        # lay one track a net in the channel, from the bus or, for a net inside a resistor, between its straps
        row_nets = []
        for net, *_ in drawing.straps[start:]:
            if net not in row_nets:
                row_nets.append(net)
        channel = y_device + height + (3.0 if kind == "cmim" else 3.5 if guarded else 1.5)
        tracks = {net: channel + index * TRACK_PITCH for index, net in enumerate(row_nets)}
        for net, track_y in tracks.items():
            xs = [strap_x for strap_net, strap_x, _, _ in drawing.straps[start:] if strap_net == net]
            if net in bus_x:
                drawing.box("Metal3", bus_x[net] - WIRE / 2, track_y - WIRE / 2, max(xs) + 0.25, track_y + WIRE / 2)
                drawing.square("Via3", bus_x[net], track_y, VIA)
                drawing.square("Metal4", bus_x[net], track_y, 0.39)
                track_ys.setdefault(net, []).append(track_y)
            else:
                drawing.box("Metal3", min(xs) - 0.25, track_y - WIRE / 2, max(xs) + 0.25, track_y + WIRE / 2)
        for net, strap_x, strap_y, layer in drawing.straps[start:]:
            strap_width = {"Metal2": WIRE, "Metal5": 0.6, "TopMetal1": 1.64}[layer]
            drawing.box(layer, strap_x - strap_width / 2, strap_y - strap_width / 2, strap_x + strap_width / 2,
                        tracks[net] + strap_width / 2)
            stack(drawing, strap_x, tracks[net], layer)
        y = channel + len(row_nets) * TRACK_PITCH + 3.0

    # ring the cell with substrate ties
    ring_left, ring_bottom = -RING_MARGIN, -RING_MARGIN
    ring_right, ring_top = span + RING_MARGIN, y + RING_MARGIN
    ring(drawing, "ptap1", ring_left - 1.0, ring_bottom - 1.0, ring_right, ring_top + 1.0)
    vss_x = bus_x["VSS"]
    ring_y = ring_bottom - 0.5
    drawing.square("Via1", vss_x, ring_y, VIA)
    drawing.square("Metal2", vss_x, ring_y, 0.39)
    drawing.square("Via2", vss_x, ring_y, VIA)
    drawing.square("Metal3", vss_x, ring_y, 0.39)
    drawing.square("Via3", vss_x, ring_y, VIA)
    track_ys["VSS"].append(ring_y)

    # run one vertical trunk a net, and label the ports on it
    for net, ys in track_ys.items():
        low, high = min(ys), max(ys)
        drawing.box("Metal4", bus_x[net] - WIRE / 2, low - 0.2, bus_x[net] + WIRE / 2, high + 0.2)
        if net in ports:
            drawing.box("Metal4.pin", bus_x[net] - WIRE / 2, low - 0.2, bus_x[net] + WIRE / 2, high + 0.2)
            label = pya.DText(net, pya.DTrans(bus_x[net], (low + high) / 2))
            drawing.top.shapes(drawing.layers["Metal4.text"]).insert(label)
    for port in ports:
        if port not in track_ys:
            raise NetlistError(f"port {port} reaches no device")

    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(gds))
    box = drawing.top.dbbox()
    print(f"int1: {len(devices)} devices in {len(rows)} rows, {box.width():.1f} x {box.height():.1f} um, "
          f"written to {gds}", flush=True)
    print("int1: centroid gaps of the matched pairs, um: "
          + ", ".join(f"{pair} {gap:.2f}" for pair, gap in gaps.items()), flush=True)


def main():
    import pya

    netlist = globals().get("netlist", "cells/int1.spice")
    gds = globals().get("gds", "build/gds/int1.gds")
    try:
        draw(netlist, gds, pya)
    except NetlistError as error:
        print(f"int1 layout failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
