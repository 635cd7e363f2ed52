# Layout of the ccii conveyor

import argparse
import atexit
import os
import shutil
import sys
import tempfile
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402

db.Technology.create_technology("sg13g2").load(str(KIT / "tech" / "sg13g2.lyt"))

# Give the PCell library a temporary folder of its own. It writes and then deletes fixed
# file names under the temporary folder, so two drawings started at once remove each
# other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="ccii-pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

# The PCell library imports pya, and importing it registers SG13_dev.
import pya  # noqa: E402,F401
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parents[1]

LAYERS = {
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "NWell": (31, 0),
}
LABEL_PURPOSE = 25
SPACE = {"Metal1": 180, "Metal2": 210, "Metal3": 210, "Metal4": 210}

# name, kind, w, l, ng, drain, gate, source, bulk
DEVICES = [
    ("MVU", "pmos", "1u", "20u", 1, "VB", "VB", "VDD", "VDD"),
    ("MVL", "pmos", "1u", "20u", 1, "VSS", "VSS", "VB", "VB"),
    ("MB1", "pmos", "2.1u", "5.6u", 1, "IB", "IB", "VDD", "VB"),
    ("MJ", "pmos", "6u", "5.6u", 1, "S", "IB", "VDD", "VB"),
    ("MC", "pmos", "2.1u", "5.6u", 1, "C", "IB", "VDD", "VB"),
    ("M1", "pmos", "7.7u", "5.6u", 1, "E", "IB", "VDD", "Y"),
    ("M2", "pmos", "7.7u", "5.6u", 1, "D", "IB", "VDD", "X"),
    ("M3", "pmos", "25.8u", "9.9u", 2, "X", "E", "VDD", "X"),
    ("M4", "pmos", "25.8u", "9.9u", 2, "Z", "E", "VDD", "X"),
    ("M5", "pmos", "8.2u", "3.9u", 1, "R", "E", "VDD", "X"),
    ("M6", "nmos", "3.2u", "51.2u", 1, "D", "D", "VSS", "VSS"),
    ("M7", "nmos", "3.2u", "51.2u", 1, "E", "D", "VSS", "VSS"),
    ("M8", "nmos", "3u", "4u", 6, "P8", "S", "VSS", "VSS"),
    ("M9", "nmos", "3u", "4u", 6, "P9", "S", "VSS", "VSS"),
    ("M10", "nmos", "1.5u", "12u", 1, "R", "R", "VSS", "VSS"),
    ("M11", "nmos", "1.5u", "12u", 1, "S", "R", "VSS", "VSS"),
    ("M12", "nmos", "0.5u", "4u", 1, "S", "S", "VSS", "VSS"),
    ("M8C", "nmos", "10u", "8u", 1, "X", "C", "P8", "VSS"),
    ("M9C", "nmos", "10u", "8u", 1, "Z", "C", "P9", "VSS"),
    ("MCD", "nmos", "0.3u", "20u", 1, "C", "C", "VSS", "VSS"),
    ("DY1", "pmos", "7.7u", "5.6u", 1, "Y", "Y", "Y", "Y"),
    ("DY2", "pmos", "7.7u", "5.6u", 1, "Y", "Y", "Y", "Y"),
    ("DX1", "pmos", "7.7u", "5.6u", 1, "X", "X", "X", "X"),
    ("DX2", "pmos", "7.7u", "5.6u", 1, "X", "X", "X", "X"),
]

# Rows from top to bottom, each facing its routing channel. A group is (space before
# it in um, well net or None for the substrate, devices from left to right). A pattern
# such as ("ABBA", "M6", "M7") cuts two devices into equal pieces laid in that order,
# with a dummy at each end, and a device is cut into as many pieces as its letter
# appears over every pattern that names it.
ROWS = [
    ("bias and pair", "down", [
        (0.0, "Y", ["DY1", "M1", "DY2"]),
        (3.0, "X", ["DX1", "M2", "DX2"]),
        (3.0, "VB", ["MVL", "MB1", "MJ", "MC"]),
        (3.0, "VDD", ["MVU"]),
        (3.0, "X", [("ABBA", "M3", "M4"), "M5"]),
    ]),
    ("mirror", "up", [
        (0.0, None, [("AB", "M6", "M7")]),
    ]),
    ("pull", "down", [
        (0.0, None, [("ABABAB", "M8", "M9"), "M10", "M11", "M12"]),
    ]),
    ("pull and cascode", "up", [
        (0.0, None, [("BABABA", "M8", "M9"), ("ABBA", "M8C", "M9C"), "MCD"]),
    ]),
]

# The two pull rows face one channel with their pieces one above the other, so the
# lower row takes its drain pins at the left of each piece to keep its P8 and P9
# stubs clear of the upper row's.
DRAIN_PIN_LEFT = {"pull and cascode"}

# track order of each channel, from its top
CHANNELS = {
    "A": ["VB", "VSS", "C", "S", "Y", "X", "IB", "Z", "R", "E", "D"],
    "B": ["S", "R", "P8", "P9", "C", "X", "Z"],
}
CHANNEL_OF_ROW = {"bias and pair": "A", "mirror": "A", "pull": "B", "pull and cascode": "B"}

PORT_LABELS = ["VDD", "VSS", "IB", "Y", "X", "Z"]
NET_LABELS = ["E", "D", "S", "R", "C", "P8", "P9", "VB"]


@dataclass(frozen=True)
class Design:
    """The tables of one conveyor cell."""

    name: str
    devices: list
    rows: list
    channels: dict
    channel_of_row: dict
    drain_pin_left: set
    port_labels: list
    net_labels: list

    @property
    def output(self):
        return ROOT / "build" / "gds" / f"{self.name}.gds"


CCII = Design("ccii", DEVICES, ROWS, CHANNELS, CHANNEL_OF_ROW, DRAIN_PIN_LEFT, PORT_LABELS, NET_LABELS)

# geometry in nm, local y from the Activ edge on the back side
DEVICE_GAP = 700
WELL_MARGIN = 600
TAP = 1000
TAP_GAP = 700
ROW_GAP = 1000
RAIL = (-1600, -1000)
BACK_STRAP = (-700, -400)
BACK_CONTACT = -550
GATE_PAD = (400, 700)
GATE_VIA = 550
POLY_EXTENSION = 720
DRAIN_STRAP = (950, 1250)
DRAIN_VIA = 1100
FRONT = 1300
TRACK_PITCH = 800
TRACK_WIDTH = 300
TRACK_MARGIN = 800
STUB_WIDTH = 300
LINK_PITCH = 900
BAR_WIDTH = 600
PAD = 420
DUMMY_LENGTH = 4000


def say(design, text):
    print(f"{design.name}: {text}", flush=True)


def um(value):
    return int(round(value * 1000))


def size_of(text):
    return um(float(text.rstrip("u")))


def text_of(size):
    return f"{size / 1000:g}u"


class Drawing:
    def __init__(self, design):
        self.design = design
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(design.name)
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.nets = defaultdict(db.Region)
        self.pcells = {}
        self.centres = defaultdict(list)

    def box(self, layer, x1, y1, x2, y2, net=None):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layers[layer]).insert(box)
        if net:
            self.nets[layer, net].insert(box)
        return box

    def pcell(self, kind, **parameters):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", parameters)
            if cell is None:
                raise SystemExit(f"{self.design.name}: the kit has no PCell {kind}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False):
        transform = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), transform))

    def via(self, x, y, bottom, top, net, columns=1):
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=1)
        self.place(cell, x, y)
        order = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"]
        for layer in order[max(order.index(bottom) + 1, 2):order.index(top)]:
            self.box(layer, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2, net)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        index = self.layout.layer(number, LABEL_PURPOSE)
        self.top.shapes(index).insert(db.Text(text, db.Trans(x, y)))


class Row:
    """Maps a row's local coordinates, front up, into the cell."""

    def __init__(self, drawing, name, facing, groups):
        self.drawing = drawing
        self.name = name
        self.sign = 1 if facing == "up" else -1
        self.groups = groups
        self.drain_left = name in drawing.design.drain_pin_left
        self.y0 = 0
        self.pins = []
        self.rails = []

    def y(self, local):
        return self.y0 + self.sign * local

    def box(self, layer, x1, y1, x2, y2, net=None):
        return self.drawing.box(layer, x1, self.y(y1), x2, self.y(y2), net)

    def place(self, cell, x, y):
        self.drawing.place(cell, x, self.y(y), mirror=self.sign < 0)

    def via(self, x, y, bottom, top, net, columns=1):
        self.drawing.via(x, self.y(y), bottom, top, net, columns)

    def pin(self, net, x, y, layer):
        self.pins.append((net, x, self.y(y), layer))


def shape_of(layout, cell):
    activ, metal, poly = (layout.layer(*pair) for pair in ((1, 0), (8, 0), (5, 0)))
    body = max((shape.box for shape in cell.shapes(activ).each()), key=lambda box: box.area())
    strips = sorted({box.center().x for box in (s.box for s in cell.shapes(metal).each()) if box.height() == body.height()})
    fingers = sorted({(box.left, box.right) for box in (s.box for s in cell.shapes(poly).each())})
    return body, strips, fingers


def draw_device(row, x, entry, rail_net):
    _, kind, w, l, ng, drain, gate, source, _ = entry
    drawing = row.drawing
    cell = drawing.pcell(kind, w=w, l=l, ng=ng)
    body, strips, fingers = shape_of(drawing.layout, cell)
    row.place(cell, x - body.left, 0)
    height = body.height()
    strips = [x - body.left + strip for strip in strips]
    fingers = [(x - body.left + left, x - body.left + right) for left, right in fingers]

    # tie a dummy's terminals to its back strap
    if drain == gate == source:
        bottom = RAIL[1] - 100 if source == rail_net else BACK_STRAP[0]
        for left, right in fingers:
            row.box("GatPoly", left, -POLY_EXTENSION, right, 0)
            row.via((left + right) // 2, BACK_CONTACT, "GatPoly", "Metal1", None, 2)
        for strip in strips:
            row.box("Metal1", strip - 80, bottom, strip + 80, 0, source)
        row.box("Metal1", strips[0] - 80, bottom, strips[-1] + 80, BACK_STRAP[1], source)
        if source != rail_net:
            row.pin(source, strips[0], BACK_CONTACT, "Metal1")
        return body.width(), height

    # take the sources to the rail or to a back strap
    sources, drains = strips[0::2], strips[1::2]
    bottom = RAIL[1] - 100 if source == rail_net else BACK_STRAP[0]
    for strip in sources:
        row.box("Metal1", strip - 80, bottom, strip + 80, 0, source)
    if source != rail_net:
        row.box("Metal1", sources[0] - 200, BACK_STRAP[0], max(sources[-1] + 200, sources[0] + 450), BACK_STRAP[1], source)
        row.pin(source, sources[0], BACK_CONTACT, "Metal1")

    # contact and strap the gates
    vias = []
    for left, right in fingers:
        row.box("GatPoly", left, height, right, height + POLY_EXTENSION)
        row.via((left + right) // 2, height + GATE_VIA, "GatPoly", "Metal1", None, 2)
        row.box("Metal1", left + 200, height + GATE_PAD[0], right - 200, height + GATE_PAD[1], gate)
        vias.append(left + 450)
        row.via(left + 450, height + GATE_VIA, "Metal1", "Metal2", gate)
    pin = (fingers[0][0] + fingers[0][1]) // 2
    row.box("Metal2", vias[0] - 200, height + GATE_PAD[0], max(vias[-1], pin) + 200, height + GATE_PAD[1], gate)
    row.pin(gate, pin, height + GATE_VIA, "Metal2")

    # strap the drains
    for strip in drains:
        row.box("Metal1", strip - 80, 0, strip + 80, height + DRAIN_STRAP[1], drain)
        row.via(strip, height + DRAIN_VIA, "Metal1", "Metal2", drain)
    pin = fingers[0][0] + 450 if row.drain_left else drains[0]
    row.box("Metal2", min(drains[0], pin) - 450, height + DRAIN_STRAP[0], drains[-1] + 200, height + DRAIN_STRAP[1], drain)
    row.pin(drain, pin, height + DRAIN_VIA, "Metal2")
    return body.width(), height


def draw_tap(row, left, right, y, net, rail_net):
    """Draw a well's n-tap strip along its front and tie it to the rail or to its track."""
    cell = row.drawing.pcell("ntap1", w=f"{(right - left) / 1000:g}u", l=f"{TAP / 1000:g}u")
    row.place(cell, left, y)
    if net == rail_net:
        row.box("Metal1", left + 300, RAIL[1] - 100, left + 700, y + TAP // 2, net)
    else:
        row.pin(net, left + TAP // 2, y + TAP // 2, "Metal1")


def front_of(well, entries):
    front = max(size_of(entry[2]) // entry[4] for entry in entries) + FRONT
    return front + TAP_GAP + TAP if well else front


def draw_row(row, x):
    """Place the row's groups from x and return the right edge."""
    for space, well, entries in row.groups:
        x += um(space)
        left = x
        x += WELL_MARGIN
        rail_net = "VDD" if well else "VSS"
        x += TAP + TAP_GAP if well else 0
        for index, entry in enumerate(entries):
            x += DEVICE_GAP if index else 0
            width, height = draw_device(row, x, entry, rail_net)
            row.drawing.centres[entry[0]].append((x + width / 2, row.y(height / 2)))
            x += width
        if well:
            front = front_of(well, entries)
            draw_tap(row, left + WELL_MARGIN, x, front - TAP, well, rail_net)
            row.box("NWell", left, BACK_STRAP[0] - 100, x + WELL_MARGIN, front + WELL_MARGIN)
        x += WELL_MARGIN
        if not well:
            tie = row.drawing.pcell("ptap1", w=text_of(x - left), l=text_of(RAIL[1] - RAIL[0]))
            row.place(tie, left, RAIL[0])
        if row.rails and row.rails[-1][0] == rail_net:
            row.rails[-1][2] = x
        else:
            row.rails.append([rail_net, left, x])
    return x


def patterns(design):
    return [item for _, _, groups in design.rows for _, _, items in groups for item in items if isinstance(item, tuple)]


def piece_counts(design):
    counts = defaultdict(int)
    for pattern, first, second in patterns(design):
        counts[first] += pattern.count("A")
        counts[second] += pattern.count("B")
    return counts


def cut(entry, count):
    """Return one of count equal pieces of a device, each with a share of its width and fingers."""
    name, kind, w, l, ng, drain, gate, source, bulk = entry
    if ng % count and count % ng:
        raise ValueError(f"{name} has {ng} fingers, which do not cut into {count} pieces")
    fingers = max(ng // count, 1)
    width = size_of(w)
    if width % (count * fingers * 10):
        raise ValueError(f"{name} ({w}) does not cut into {count} pieces on the 10 nm grid")
    return (name, kind, text_of(width // count), l, fingers, drain, gate, source, bulk)


def dummy_beside(piece, well):
    """Return a dummy as wide as a piece's finger, at most DUMMY_LENGTH long, tied to the well or VSS."""
    _, kind, w, l, ng, *_ = piece
    net = well or "VSS"
    length = text_of(min(size_of(l), DUMMY_LENGTH))
    return ("dummy", kind, text_of(size_of(w) // ng), length, 1, net, net, net, net)


def merge_neighbours(pieces):
    """Join neighbouring pieces of one device into one PCell, so that they share a drain."""
    merged = [pieces[0]]
    for piece in pieces[1:]:
        name, kind, w, l, ng, *nets = merged[-1]
        if piece[0] == name:
            merged[-1] = (name, kind, text_of(size_of(w) + size_of(piece[2])), l, ng + piece[4], *nets)
        else:
            merged.append(piece)
    return merged


def expand(design, devices):
    """Return the row table with every pattern laid out as pieces between two dummies."""
    counts = piece_counts(design)
    rows = []
    for name, facing, groups in design.rows:
        expanded = []
        for space, well, items in groups:
            entries = []
            for item in items:
                if isinstance(item, str):
                    entries.append(devices[item])
                    continue
                pattern, first, second = item
                names = [first if letter == "A" else second for letter in pattern]
                try:
                    pieces = merge_neighbours([cut(devices[name], counts[name]) for name in names])
                except ValueError as error:
                    raise SystemExit(f"{design.name}: {error}")
                entries += [dummy_beside(pieces[0], well), *pieces, dummy_beside(pieces[-1], well)]
            expanded.append((space, well, entries))
        rows.append((name, facing, expanded))
    return rows


def check_groups(design, devices):
    """Refuse a table in which a device is unplaced, placed twice, or sits outside a well of its bulk."""
    plain = [item for _, _, groups in design.rows for _, _, items in groups for item in items if isinstance(item, str)]
    cut_up = {name for _, first, second in patterns(design) for name in (first, second)}
    problems = [f"{name} is not in the device table" for name in plain + sorted(cut_up) if name not in devices]
    if problems:
        raise SystemExit(f"{design.name}: " + "; ".join(problems))
    problems = [f"{name} is not placed" for name in devices if name not in plain and name not in cut_up]
    problems += [f"{name} is placed twice" for name in set(plain) if plain.count(name) > 1 or name in cut_up]
    for pattern, first, second in patterns(design):
        if set(pattern) != {"A", "B"}:
            problems.append(f"pattern {pattern} of {first} and {second} is not made of A and B")
        if devices[first][1] != devices[second][1]:
            problems.append(f"{first} and {second} are of different kinds")
    for _, _, groups in design.rows:
        for _, well, items in groups:
            names = [name for item in items for name in ([item] if isinstance(item, str) else item[1:])]
            for name in names:
                _, kind, *_, bulk = devices[name]
                if (kind == "pmos") != bool(well) or bulk != (well or "VSS"):
                    problems.append(f"{name} ({kind}, bulk {bulk}) sits in the {well or 'substrate'}")
    if problems:
        raise SystemExit(f"{design.name}: " + "; ".join(problems))


def centroid_offsets(drawing):
    """Return the distance between the centres of each cut pair, x and y, in um."""
    offsets = {}
    for _, first, second in patterns(drawing.design):
        means = []
        for name in (first, second):
            points = drawing.centres[name]
            means.append((sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)))
        offsets[first, second] = ((means[1][0] - means[0][0]) / 1000, (means[1][1] - means[0][1]) / 1000)
    return offsets


def stack_rows(design, rows):
    """Give each row its place from the bottom up and return the track heights of each channel."""
    channels = {}
    y = -RAIL[0]
    for index, row in enumerate(reversed(rows)):
        front = max(front_of(well, entries) for _, well, entries in row.groups)
        channel = design.channel_of_row[row.name]
        if row.sign > 0:
            row.y0 = y + (ROW_GAP - RAIL[0] if index else 0)
            y = row.y0 + front
        else:
            tracks = design.channels[channel]
            top = y + TRACK_MARGIN + (len(tracks) - 1) * TRACK_PITCH
            channels[channel] = {net: top - step * TRACK_PITCH for step, net in enumerate(tracks)}
            row.y0 = top + TRACK_MARGIN + front
            y = row.y0 - RAIL[0]
    return channels


def draw_supplies(drawing, rows, channels, vss_bar, vdd_bar):
    """Run the rails to the VSS bar on the left and the VDD bar on the right; return the label points."""
    for row in rows:
        for net, left, right in row.rails:
            if net == "VDD":
                row.box("Metal1", left, RAIL[0], vdd_bar, RAIL[1], net)
            else:
                row.box("Metal1", vss_bar, RAIL[0], right, RAIL[1], net)
    vdd_rails = [row.y(sum(RAIL) // 2) for row in rows if any(net == "VDD" for net, *_ in row.rails)]
    vss_rails = [row.y(sum(RAIL) // 2) for row in rows if any(net == "VSS" for net, *_ in row.rails)]
    vss_track = channels["A"]["VSS"]
    drawing.box("Metal1", vdd_bar - BAR_WIDTH // 2, min(vdd_rails), vdd_bar + BAR_WIDTH // 2, max(vdd_rails), "VDD")
    drawing.box("Metal1", vss_bar - BAR_WIDTH // 2, min(vss_rails), vss_bar + BAR_WIDTH // 2, vss_track + 200, "VSS")
    drawing.via(vss_bar, vss_track, "Metal1", "Metal2", "VSS")
    return {"VDD": (vdd_bar, max(vdd_rails)), "VSS": (vss_bar, min(vss_rails))}


def draw_wiring(drawing, rows, channels, link_x, spans):
    """Draw the stubs, links and tracks; spans holds the x of every connection on each track."""

    # drop a Metal3 stub from each pin to its track
    for row in rows:
        channel = drawing.design.channel_of_row[row.name]
        for net, x, y, layer in row.pins:
            if net not in channels[channel]:
                raise SystemExit(f"{drawing.design.name}: net {net} of row {row.name} has no track in channel {channel}")
            track = channels[channel][net]
            drawing.via(x, y, layer, "Metal3", net)
            drawing.via(x, track, "Metal2", "Metal3", net)
            drawing.box("Metal3", x - STUB_WIDTH // 2, y, x + STUB_WIDTH // 2, track, net)
            spans[channel, net].append(x)

    # link the two channels on Metal4
    for net, x in link_x.items():
        for channel in channels:
            drawing.via(x, channels[channel][net], "Metal2", "Metal4", net)
            spans[channel, net].append(x)
        drawing.box("Metal4", x - STUB_WIDTH // 2, channels["B"][net], x + STUB_WIDTH // 2, channels["A"][net], net)

    # run each track over its connections on Metal2
    for (channel, net), xs in spans.items():
        y = channels[channel][net]
        drawing.box("Metal2", min(xs) - 250, y - TRACK_WIDTH // 2, max(xs) + 250, y + TRACK_WIDTH // 2, net)


def check_spacing(drawing):
    """List the places where two nets of the drawn wiring come closer than their metal's spacing."""
    problems = []
    for layer, space in SPACE.items():
        nets = sorted(net for name, net in drawing.nets if name == layer)
        grown = {net: drawing.nets[layer, net].sized(space // 2 - 1) for net in nets}
        for index, first in enumerate(nets):
            for second in nets[index + 1:]:
                overlap = grown[first] & grown[second]
                if not overlap.is_empty():
                    center = overlap.bbox().center()
                    problems.append(f"{layer} {first}/{second} at ({center.x / 1000:.2f}, {center.y / 1000:.2f})")
    return problems


def draw(design, output):
    """Draw one conveyor from its tables and write it to output."""
    devices = {entry[0]: entry for entry in design.devices}
    check_groups(design, devices)

    # place the rows and their channels
    drawing = Drawing(design)
    rows = [Row(drawing, name, facing, groups) for name, facing, groups in expand(design, devices)]
    channels = stack_rows(design, rows)
    right_edge = 0
    for row in rows:
        right_edge = max(right_edge, draw_row(row, 2 * BAR_WIDTH))
        order = " | ".join(" ".join(entry[0] for entry in entries) for _, _, entries in row.groups)
        say(design, f"row {row.name}, {len(row.pins)} pins: {order}")

    # report how far each cut pair's centres lie apart
    for (first, second), (dx, dy) in centroid_offsets(drawing).items():
        say(design, f"centres of {first} and {second}: {dx:+.3f} um in x, {dy:+.3f} um in y")

    # wire the supplies and the signal nets
    links = [net for net in design.channels["A"] if net in design.channels["B"]]
    link_x = {net: right_edge + 1000 + index * LINK_PITCH for index, net in enumerate(links)}
    vss_bar = BAR_WIDTH // 2
    supplies = draw_supplies(drawing, rows, channels, vss_bar, right_edge + 1000 + len(links) * LINK_PITCH + vss_bar)
    spans = defaultdict(list, {("A", "VSS"): [vss_bar]})
    draw_wiring(drawing, rows, channels, link_x, spans)
    say(design, f"{sum(len(tracks) for tracks in design.channels.values())} tracks, links for {', '.join(links)}")

    # label the ports and the inner nets
    for net, (x, y) in supplies.items():
        drawing.label("Metal1", net, x, y)
    for net in design.port_labels + design.net_labels:
        if net not in supplies:
            channel = "A" if net in channels["A"] else "B"
            drawing.label("Metal2", net, min(spans[channel, net]), channels[channel][net])

    problems = check_spacing(drawing)
    if problems:
        raise SystemExit(f"{design.name}: nets too close: " + ", ".join(problems))

    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    box = drawing.top.dbbox()
    pieces = sum(len(entries) for row in rows for _, _, entries in row.groups)
    say(design, f"{len(design.devices)} devices in {pieces} PCells, {box.width():.2f} x {box.height():.2f} um, written to {output}")


def main(design=CCII):
    parser = argparse.ArgumentParser(description=f"Draw the {design.name} conveyor from the kit's PCells.")
    parser.add_argument("gds", nargs="?", default=str(design.output), help="GDS file to write")
    draw(design, Path(parser.parse_args().gds))


if __name__ == "__main__":
    main()
