import atexit
import math
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

# The kit's PCell library writes each preprocessed module into the temporary folder under a fixed name and
# deletes it once loaded, so two drawings at once (signoff builds its faults in parallel) race for the same
# files. Each drawing gets a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="arudriver-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS (GDS layer, datatype) of the kit, for every drawing
ACTIV, POLY, NWELL, THICK_OXIDE = (1, 0), (5, 0), (31, 0), (44, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TOP_METAL1, TOP_METAL2 = (126, 0), (134, 0)
VIA1 = (19, 0)
TEXT = 25            # purpose of a metal's labels
METAL1_TEXT = (METAL1[0], TEXT)

PITCH = 0.7          # Metal2 track pitch
TRACK = 0.3          # Metal2 track width
UNIT_GAP = 0.7       # Activ to Activ between PCells of one row, for pSD.b
RING_GAP = 1.2       # device Activ to tie ring Activ
RING = 1.0           # ring bar width, 1 um for NBL.a
RISER_PITCH = 1.0
WELL_MARGIN = 0.62   # NW.e1 and NW.c1 inside ThickGateOx
MODELS = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV", "sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
THIN_PCELLS = ("pmos", "nmos")
OXIDE_GAP = 0.34     # ThickGateOx to thin-oxide Activ and gates, for TGO.b and TGO.d
SCALE = {"u": 1.0, "n": 1e-3, "": 1e6}


# SIZES FROM THE SCHEMATIC

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float     # per finger, um
    length: float
    fingers: int


def micrometres(text):
    number, suffix = re.fullmatch(r"([0-9.e+-]+?)([un]?)", text).groups()
    return float(number) * SCALE[suffix]


def read_subcircuit(path):
    """Ports and transistors of the one subcircuit in path."""
    ports, devices = [], {}
    for line in open(path):
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx" and len(words) > 6 and words[5] in MODELS:
            values = dict(word.lower().split("=") for word in words[6:])
            fingers = int(values.get("ng", "1"))
            devices[words[0]] = Device(words[0], *words[1:6], micrometres(values["w"]) / fingers, micrometres(values["l"]), fingers)
    return ports, devices


# ROWS OF UNITS

@dataclass
class Unit:
    device: Device
    fingers: int
    strips: list          # net of each source/drain strip, left to right
    gate: str             # None ties the gate to the ring
    x: float = 0
    width: float = 0
    edge: float = 0       # Activ edge on the gate side
    strip_xs: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    pcell: object = None  # the kit's PCell, made by transistor()


def unit(device, fingers=1, flipped=False, dummy=False):
    """fingers of device in one PCell; flipped puts the drain on the left. A dummy gets the ring's net on every terminal."""
    ends = [device.drain, device.source] if flipped else [device.source, device.drain]
    strips = [None if dummy else ends[index % 2] for index in range(fingers + 1)]
    return Unit(device, fingers, strips, None if dummy else device.gate)


@dataclass
class Track:
    net: str
    y: float
    xs: list = field(default_factory=list)


def um(value):
    return int(round(value * 1000))


def transistor(cell, one):
    """Makes the PCell of a unit and fills in its Activ width."""
    one.pcell = cell.layout.create_cell(MODELS[one.device.model], "SG13_dev", {
        "w": f"{one.device.width * one.fingers:.3f}u", "l": f"{one.device.length:.3f}u", "ng": one.fingers})
    one.width = one.pcell.bbox_per_layer(cell.layout.layer(*ACTIV)).width() / 1000


def place_from(cell, units, x, y, up=True):
    """Places units, their PCells made by transistor(), left to right from x with their channel edge at y; up puts
    the gates above. Records where each unit's strips and gates fell, and returns the right end of the last Activ."""
    for one in units:
        cell.top.insert(pya.CellInstArray(one.pcell.cell_index(),
                                          pya.Trans(pya.Trans.R0 if up else pya.Trans.M0, um(x), um(y))))
        one.x = x
        one.edge = y + one.device.width if up else y - one.device.width
        # The thin-oxide pmos PCell draws each strip twice.
        one.strip_xs = sorted({x + shape.bbox().center().x / 1000 for shape in one.pcell.each_shape(cell.layout.layer(*METAL1))})
        one.gates = sorted((x + shape.bbox().left / 1000, x + shape.bbox().right / 1000)
                           for shape in one.pcell.each_shape(cell.layout.layer(*POLY)))
        x += one.width + UNIT_GAP
    return x - UNIT_GAP


class Cell:
    def __init__(self, name, spice):
        self.ports, self.devices = read_subcircuit(spice)
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.tracks = []
        self.rings = []

    # SHAPES

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
        return cell

    def via(self, x, y, bottom="Metal1"):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": "Metal2" if bottom == "Metal1" else "Metal1",
                                 "vn_columns": 1, "vn_rows": 1}, x, y)

    def label(self, net, x, y):
        self.top.shapes(self.layout.layer(*METAL1_TEXT)).insert(pya.Text(net, um(x), um(y)))

    # ROWS

    def place(self, units, y, up):
        """Places a row centred on x = 0 with its channel edge at y. up puts the gates above the row."""
        for one in units:
            transistor(self, one)
        place_from(self, units, -(sum(one.width for one in units) + UNIT_GAP * (len(units) - 1)) / 2, y, up)
        return units

    def channel(self, units, y, up, nets):
        """Source and drain strips of a row down (up = True) or up to Metal2 tracks, one per net, first net nearest."""
        step = -PITCH if up else PITCH
        tracks = {net: Track(net, y + step * (index + 1)) for index, net in enumerate(nets)}
        for one in units:
            for x, net in zip(one.strip_xs, one.strips):
                track = tracks[net]
                self.box(METAL1, x - 0.08, y, x + 0.08, track.y)
                self.via(x, track.y)
                track.xs.append(x)
        self.tracks += tracks.values()
        return y + step * (len(nets) + 0.5)

    def gate_tracks(self, units, up, nets):
        """Poly strap and contact on every unit, and a Metal1 stub to its gate track; dummies' stubs run on to the ring."""
        step = 1 if up else -1
        edge = max(one.edge for one in units) if up else min(one.edge for one in units)
        tracks = {net: Track(net, edge + step * (1.0 + PITCH * index)) for index, net in enumerate(nets)}
        ring_edge = edge + step * (1.0 + PITCH * len(nets) + 0.4)
        for one in units:
            near, far = one.edge + step * 0.12, one.edge + step * 0.47
            self.box(POLY, one.gates[0][0], near, one.gates[-1][1], far)
            left, right = one.gates[(len(one.gates) - 1) // 2]
            x, contact = (left + right) / 2, one.edge + step * 0.295
            self.via(x, contact, "GatPoly")
            if one.gate is None:
                self.box(METAL1, x - 0.08, contact, x + 0.08, ring_edge + step * RING / 2)
            else:
                track = tracks[one.gate]
                self.box(METAL1, x - 0.08, contact, x + 0.08, track.y)
                self.via(x, track.y)
                track.xs.append(x)
        self.tracks += tracks.values()
        return ring_edge

    # TIE RINGS

    def ring(self, x0, y0, x1, y1, tie, net):
        """A tie ring whose inner edge is the given box, or a little taller; an ntap ring also gets its n-well.
        Tracks of net that cross the ring are tied to it."""
        # The side bars' length is n * 0.34 + 0.12 um, so their end contacts keep Cnt.b to those of the top and bottom bars.
        y0 = y1 - (math.ceil((y1 - y0 - 0.12) / 0.34) * 0.34 + 0.12)
        kind = {"ntap": "ntap1", "ptap": "ptap1"}[tie]
        size = lambda value: f"{value:.3f}u"
        outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
        self.pcell(kind, {"w": size(x1 - x0 + 2 * RING), "l": size(RING)}, outer[0], y1)
        self.pcell(kind, {"w": size(x1 - x0 + 2 * RING), "l": size(RING)}, outer[0], outer[1])
        self.pcell(kind, {"w": size(RING), "l": size(y1 - y0)}, outer[0], y0)
        self.pcell(kind, {"w": size(RING), "l": size(y1 - y0)}, x1, y0)
        inset = 0.08
        self.box(METAL1, outer[0] + inset, y1 + inset, outer[2] - inset, outer[3] - inset)
        self.box(METAL1, outer[0] + inset, outer[1] + inset, outer[2] - inset, y0 - inset)
        self.box(METAL1, outer[0] + inset, outer[1] + inset, x0 - inset, outer[3] - inset)
        self.box(METAL1, x1 + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset)
        if tie == "ntap":
            self.box(NWELL, outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
        self.rings.append((outer, net))
        for track in self.tracks:
            if track.net == net and y0 < track.y < y1:
                for x in (x0 - RING / 2, x1 + RING / 2):
                    track.xs.append(x)
                    self.via(x, track.y)
        return outer

    def group(self, top, upper, lower, tie, net, upper_gates=(), lower_gates=()):
        """Two rows facing each other across a shared channel, inside one tie ring whose top edge is at top.
        The upper row's strips use the channel's upper tracks and the lower row's strips its lower tracks."""
        for one in upper + lower:
            one.strips = [strip or net for strip in one.strips]
        nets = lambda units: list(dict.fromkeys(strip for one in units for strip in one.strips))
        height = max(one.device.width for one in upper)
        gate_room = 1.0 + PITCH * len(upper_gates) + 0.4
        self.place(upper, top - RING - gate_room - height, up=True)
        self.gate_tracks(upper, True, upper_gates)
        middle = self.channel(upper, top - RING - gate_room - height, True, nets(upper))
        lower_top = middle - PITCH * (len(nets(lower)) + 0.5)
        self.place(lower, lower_top, up=False)
        self.channel(lower, lower_top, False, nets(lower))
        bottom = self.gate_tracks(lower, False, lower_gates)
        half = max(abs(x) for one in upper + lower for x in (one.x, one.x + one.width)) + RING_GAP
        return self.ring(-half, bottom, half, top - RING, tie, net)

    # RISERS, PINS AND OXIDE

    def finish(self, path, right=lambda net: False, thin=()):
        """Joins the tracks of each net by a Metal1 riser outside the rings, labels the ports and writes the GDS.
        right(net) puts a net's riser or pin on the right-hand side. thin lists boxes, such as the outer boxes of
        the rings around thin-oxide devices, that the ThickGateOx must keep clear of."""
        left_edge = min(outer[0] for outer, _ in self.rings) - 1.2
        right_edge = max(outer[2] for outer, _ in self.rings) + 1.2
        nets = list(dict.fromkeys(track.net for track in self.tracks))
        columns = {False: left_edge, True: right_edge}
        risers = {}
        for net in nets:
            tracks = [track for track in self.tracks if track.net == net]
            side = right(net)
            if len(tracks) > 1:
                x = columns[side]
                columns[side] += RISER_PITCH if side else -RISER_PITCH
                low, high = min(track.y for track in tracks), max(track.y for track in tracks)
                self.box(METAL1, x - 0.15, low - 0.15, x + 0.15, high + 0.15)
                for track in tracks:
                    track.xs.append(x)
                    self.via(x, track.y)
                risers[net] = (x, (low + high) / 2)
        for net in self.ports:
            if net in risers:
                self.label(net, *risers[net])
                continue
            track = next((track for track in self.tracks if track.net == net), None)
            if track is None:
                raise ValueError(f"port {net} is on no track")
            x = columns[right(net)] + (0.5 if right(net) else -0.5)
            track.xs.append(x)
            self.via(x, track.y)
            self.box(METAL1, x - 0.3, track.y - 0.18, x + 0.3, track.y + 0.18)
            self.label(net, x, track.y)
        for track in self.tracks:
            self.box(METAL2, min(track.xs) - 0.15, track.y - TRACK / 2, max(track.xs) + 0.15, track.y + TRACK / 2)

        self.top.shapes(self.layout.layer(*THICK_OXIDE)).insert(thick_oxide(self, thin))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def thick_oxide(cell, thin=()):
    """The ThickGateOx box: every Activ outside the thin boxes and the thin-oxide devices, enlarged by 1 um. Raises
    where it would come within OXIDE_GAP of a thin box or of a thin-oxide device's Activ or GatPoly."""
    clear = pya.Region()
    for x0, y0, x1, y1 in thin:
        clear.insert(pya.Box(um(x0), um(y0), um(x1), um(y1)))
    for layer in (ACTIV, POLY):
        shapes = cell.top.begin_shapes_rec(cell.layout.layer(*layer))
        while not shapes.at_end():
            if shapes.cell().basic_name() in THIN_PCELLS:
                clear.insert(shapes.shape().polygon.transformed(shapes.trans()))
            shapes.next()
    activ = pya.Region(cell.top.begin_shapes_rec(cell.layout.layer(*ACTIV)))
    oxide = (activ - clear).bbox().enlarged(um(1.0), um(1.0))
    if not (clear.sized(um(OXIDE_GAP)) & pya.Region(oxide)).is_empty():
        raise ValueError(f"ThickGateOx {oxide.to_dtype(0.001)} comes within {OXIDE_GAP} um of a thin-oxide part")
    return oxide


def snapshot(gds, png, width=800):
    """A PNG of a drawn cell with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    view.save_image(png, width, int(width * box.height() / box.width()))


# PASSIVES

PASSIVE_MODELS = ("cap_cmim", "rhigh", "rppd")


@dataclass
class Passive:
    name: str
    plus: str        # a cmim's top plate, a resistor's first terminal
    minus: str
    bulk: str        # None for a cmim
    model: str
    width: float
    length: float


def read_passives(path):
    """cap_cmim, rhigh and rppd instances of the one subcircuit in path."""
    devices = {}
    for line in open(path):
        words = line.split(";")[0].split()
        if not words or words[0][0] not in "Xx":
            continue
        model = next((word for word in words[1:] if word in PASSIVE_MODELS), None)
        if model is None:
            continue
        index = words.index(model)
        nets = words[1:index] + [None]
        values = dict(word.lower().split("=") for word in words[index + 1:])
        devices[words[0]] = Passive(words[0], nets[0], nets[1], nets[2], model,
                                    micrometres(values["w"]), micrometres(values["l"]))
    return devices


def capacitor(cell, device, x, y):
    """A cap_cmim whose MIM has its lower left corner at x, y. Returns the MIM box."""
    cell.pcell("cmim", {"w": f"{device.width:.3f}u", "l": f"{device.length:.3f}u"}, x, y)
    return (x, y, x + device.width, y + device.length)


def resistor(cell, device, x, y):
    """A straight, upright rhigh or rppd whose body starts at x, y. Returns the centres of its lower and upper contacts."""
    drawn = cell.pcell(device.model, {"w": f"{device.width:.3f}u", "l": f"{device.length:.3f}u", "b": 0}, x, y)
    contacts = sorted((shape.bbox().center() for shape in drawn.each_shape(cell.layout.layer(*METAL1))), key=lambda point: point.y)
    return [(x + point.x / 1000, y + point.y / 1000) for point in (contacts[0], contacts[-1])]


def stack(cell, x, y, bottom, top):
    """A two by two via stack, large enough that its Metal3 and Metal4 pads keep their minimum area."""
    cell.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2}, x, y)


# ONE ROW IN A RING, AND PARTS SIDE BY SIDE

def well(cell, top, row, tie, net, gates=()):
    """One row inside a tie ring whose top edge is at top, gate tracks above it and source/drain tracks below."""
    for one in row:
        one.strips = [strip or net for strip in one.strips]
    nets = list(dict.fromkeys(strip for one in row for strip in one.strips))
    height = max(one.device.width for one in row)
    edge = top - RING - (1.0 + PITCH * len(gates) + 0.4) - height
    cell.place(row, edge, up=True)
    cell.gate_tracks(row, True, gates)
    bottom = cell.channel(row, edge, True, nets)
    half = max(abs(x) for one in row for x in (one.x, one.x + one.width)) + RING_GAP
    return cell.ring(-half, bottom, half, top - RING, tie, net)


def part(cell, name):
    """An empty cell that shares cell's layout, to be drawn like cell and placed into it by beside()."""
    piece = Cell.__new__(Cell)
    piece.ports, piece.devices, piece.layout = cell.ports, cell.devices, cell.layout
    piece.top = cell.layout.create_cell(name)
    piece.tracks, piece.rings = [], []
    return piece


def beside(cell, pieces, top, gap):
    """Places drawn parts left to right with gap between their rings, centred on x = 0 and moved down to top,
    and hands their tracks and rings over to cell. Returns the box around their rings."""
    spans = [(min(outer[0] for outer, _ in piece.rings), max(outer[2] for outer, _ in piece.rings)) for piece in pieces]
    x = -(sum(right - left for left, right in spans) + gap * (len(pieces) - 1)) / 2
    boxes = []
    for piece, (left, right) in zip(pieces, spans):
        dx = x - left
        cell.top.insert(pya.CellInstArray(piece.top.cell_index(), pya.Trans(um(dx), um(top))))
        cell.tracks += [Track(track.net, track.y + top, [each + dx for each in track.xs]) for track in piece.tracks]
        for outer, net in piece.rings:
            moved = (outer[0] + dx, outer[1] + top, outer[2] + dx, outer[3] + top)
            cell.rings.append((moved, net))
            boxes.append(moved)
        x += right - left + gap
    return (min(box[0] for box in boxes), min(box[1] for box in boxes), max(box[2] for box in boxes), max(box[3] for box in boxes))



def put(cell, piece, x, y):
    """Places a drawn part with the lower left corner of its rings at x, y, and hands its tracks and rings over to cell."""
    dx = x - min(outer[0] for outer, _ in piece.rings)
    dy = y - min(outer[1] for outer, _ in piece.rings)
    cell.top.insert(pya.CellInstArray(piece.top.cell_index(), pya.Trans(um(dx), um(dy))))
    cell.tracks += [Track(track.net, track.y + dy, [each + dx for each in track.xs]) for track in piece.tracks]
    cell.rings += [((outer[0] + dx, outer[1] + dy, outer[2] + dx, outer[3] + dy), net) for outer, net in piece.rings]

# ONE ROW SHARED OUT AMONG WELLS

WELL_GAP = 3.0       # NWell to NWell of different nets, for NW.b1 and for NBL.c on the ntap1's nBuLay


def wells(cell, top, parts, gates):
    """One row of units shared out among wells side by side, centred on x = 0 with the rings' top edge at top.
    parts lists (units, tie, net) from left to right, and each part gets a tie ring of its own. The gate tracks
    run above the row, and one channel below it serves every part, its Metal2 tracks crossing the rings."""
    for units, _, net in parts:
        for one in units:
            one.strips = [strip or net for strip in one.strips]
            transistor(cell, one)
    everything = [one for units, _, _ in parts for one in units]
    spans = [sum(one.width for one in units) + UNIT_GAP * (len(units) - 1) for units, _, _ in parts]
    ring_gap = WELL_GAP + 2 * WELL_MARGIN
    x = -(sum(spans) + len(parts) * 2 * (RING + RING_GAP) + ring_gap * (len(parts) - 1)) / 2

    height = max(one.device.width for one in everything)
    edge = top - RING - (1.0 + PITCH * len(gates) + 0.4) - height
    inner = []
    for units, _, _ in parts:
        left = x + RING
        right = place_from(cell, units, left + RING_GAP, edge) + RING_GAP
        inner.append((left, right))
        x = right + RING + ring_gap
    cell.gate_tracks(everything, True, gates)
    nets = list(dict.fromkeys(strip for one in everything for strip in one.strips))
    bottom = min(cell.channel(everything, edge, True, nets), edge - RING_GAP)
    return [cell.ring(left, bottom, right, top - RING, tie, net) for (left, right), (_, tie, net) in zip(inner, parts)]


# WELLS IN A ROW

def islands(cell, top, parts, gates, gap):
    """Rows of units side by side, each part in a tie ring of its own, centred on x = 0 with the rings' top edge at top.
    parts lists (units, tie, net) from left to right, and gap is the space between rings. The gate tracks run above
    the row, and one channel below it serves every part, its Metal2 tracks crossing the rings."""
    for units, _, net in parts:
        for one in units:
            one.strips = [strip or net for strip in one.strips]
            transistor(cell, one)
    everything = [one for units, _, _ in parts for one in units]
    spans = [sum(one.width for one in units) + UNIT_GAP * (len(units) - 1) + 2 * (RING_GAP + RING) for units, _, _ in parts]
    height = max(one.device.width for one in everything)
    edge = top - RING - (1.0 + PITCH * len(gates) + 0.4) - height

    x = -(sum(spans) + gap * (len(parts) - 1)) / 2
    inner = []
    for (units, _, _), span in zip(parts, spans):
        inner.append((x + RING, x + span - RING))
        place_from(cell, units, x + RING + RING_GAP, edge)
        x += span + gap

    cell.gate_tracks(everything, True, gates)
    nets = list(dict.fromkeys(strip for one in everything for strip in one.strips))
    bottom = cell.channel(everything, edge, True, nets)
    return [cell.ring(left, bottom, right, top - RING, tie, net) for (left, right), (_, tie, net) in zip(inner, parts)]


# RESISTORS AND CAPACITORS

BAR_PITCH = 2.0      # resistor segment centre to centre
TIE_CLEARANCE = 1.0  # resistor implants to the tie ring
PLATE = 0.6          # Metal5 beyond the MIM of a cmim
PLATE_GAP = 1.0      # Metal5 plate to plate, for M5.f
PLATE_TRACKS = 1.5   # Metal5 plate to the first track under it
CAP_PITCH = 1.0      # new tracks under the caps, wider for the via stacks' pads


def resistor_row(cell, top, resistors, order, tie, net, left=None):
    """Equal series segments of the resistors given by letter, side by side in the letter order, inside a tie ring
    whose top edge is at top and left edge at left (centred on x = 0 without one). Each resistor's segments are
    joined at their top and bottom ends in turn, on tracks above and below the row, and its ends go to tracks of
    their nets, both below for an even count. Returns the ring's outer box and the tracks of the ends by net, the
    lower one where a net has two."""
    counts = {letter: order.count(letter) for letter in resistors}
    shapes = {(one.model, one.width, one.length / counts[letter]) for letter, one in resistors.items()}
    if len(shapes) != 1:
        raise ValueError(f"segments of {order} differ: {sorted(shapes)}")
    model, width, length = shapes.pop()
    if abs(length * 200 - round(length * 200)) > 1e-6:
        raise ValueError(f"segment length {length} um is off the 5 nm grid")
    if any(one.bulk != net for one in resistors.values()):
        raise ValueError(f"resistors of {order} have a bulk other than {net}")
    segment = cell.layout.create_cell(model, "SG13_dev", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0})
    heads = sorted(shape.bbox().center().y / 1000 for shape in segment.each_shape(cell.layout.layer(*METAL1)))
    extent = segment.dbbox()

    # Track levels, nearest the row first
    levels = {"top": [], "bottom": []}
    joins = []
    for letter in dict.fromkeys(order):
        for index in range(counts[letter] - 1):
            side = "top" if index % 2 == 0 else "bottom"
            joins.append((letter, index, side))
            if (side, letter) not in levels[side]:
                levels[side].append((side, letter))
    last = {letter: "top" if counts[letter] % 2 else "bottom" for letter in resistors}
    for letter in dict.fromkeys(order):
        one = resistors[letter]
        for end, side in ((one.plus, "bottom"), (one.minus, last[letter])):
            if end not in levels[side]:
                levels[side].append(end)
    levels["bottom"].append(net)

    inner_top = top - RING
    y = inner_top - max(heads[1] + PITCH * (len(levels["top"]) + 0.5), extent.top + TIE_CLEARANCE)
    ends = {"top": y + heads[1], "bottom": y + heads[0]}
    level_ys = {side: {key: ends[side] + (PITCH if side == "top" else -PITCH) * (index + 1)
                       for index, key in enumerate(keys)} for side, keys in levels.items()}
    inner_bottom = min(ends["bottom"] - PITCH * (len(levels["bottom"]) + 0.5), y + extent.bottom - TIE_CLEARANCE)

    # Segments and their tracks
    inner = (len(order) - 1) * BAR_PITCH + extent.width() + 2 * TIE_CLEARANCE
    if left is None:
        left = -inner / 2 - RING
    first = left + RING + TIE_CLEARANCE - extent.left
    centres = {}
    for position, letter in enumerate(order):
        x = first + position * BAR_PITCH
        cell.top.insert(pya.CellInstArray(segment.cell_index(), pya.Trans(um(x), um(y))))
        centres.setdefault(letter, []).append(x + width / 2)

    def reach(x, side, key):
        target = level_ys[side][key]
        cell.box(METAL1, x - 0.08, ends[side], x + 0.08, target)
        cell.via(x, target)
        return x

    for letter, index, side in joins:
        xs = [reach(x, side, (side, letter)) for x in centres[letter][index:index + 2]]
        cell.tracks.append(Track(f"{resistors[letter].name}_{index + 1}", level_ys[side][(side, letter)], xs))
    # A net at both ends, the middle of two resistors in series, gets a track on each side, which its riser joins.
    sides = {}
    for letter, one in resistors.items():
        for end, x, side in ((one.plus, centres[letter][0], "bottom"), (one.minus, centres[letter][-1], last[letter])):
            track = sides.setdefault((end, side), Track(end, level_ys[side][end]))
            track.xs.append(reach(x, side, end))
    sides[net, "bottom"] = Track(net, level_ys["bottom"][net])
    cell.tracks += sides.values()
    tracks = {}
    for (end, side), track in sides.items():
        if side == "bottom" or end not in tracks:
            tracks[end] = track

    return cell.ring(left + RING, inner_bottom, left + RING + inner, inner_top, tie, net), tracks


def capacitor_row(cell, left, bottom, capacitors, tracks=None):
    """cmim squares side by side from left, the bottom edge of their Metal5 plates at bottom. Each plate is tabbed
    down to a track of its net: one of tracks where given, else a new one under the row."""
    tracks = dict(tracks or {})
    nets = [net for net in dict.fromkeys([one.minus for one in capacitors] + [one.plus for one in capacitors])
            if net not in tracks]
    for index, net in enumerate(nets):
        tracks[net] = Track(net, bottom - PLATE_TRACKS - CAP_PITCH * index)
        cell.tracks.append(tracks[net])
    if max(tracks[net].y for one in capacitors for net in (one.plus, one.minus)) > bottom - PLATE_TRACKS:
        raise ValueError("a track lies too near the caps' plates")

    x = left
    for one in capacitors:
        mim_left, mim_bottom = x + PLATE, bottom + PLATE
        cell.pcell("cmim", {"w": f"{one.width:.3f}u", "l": f"{one.length:.3f}u"}, mim_left, mim_bottom)
        for end, tab, layer, stack in ((one.plus, mim_left + one.width / 4, TOP_METAL1, "TopMetal1"),
                                       (one.minus, mim_left + 3 * one.width / 4, METAL5, "Metal5")):
            track = tracks[end]
            half = 1.0 if layer == TOP_METAL1 else 0.5
            cell.box(layer, tab - half, track.y, tab + half, mim_bottom + 1.0)
            cell.pcell("via_stack", {"b_layer": "Metal1", "t_layer": stack, "vn_columns": 2, "vn_rows": 2}, tab, track.y)
            track.xs.append(tab)
        x += one.width + 2 * PLATE + PLATE_GAP

    # The row's extent counts as a ring, so that finish() keeps the risers outside it.
    height = max(one.length for one in capacitors) + 2 * PLATE
    outer = (left, min(track.y for track in tracks.values()) - CAP_PITCH, x - PLATE_GAP, bottom + height)
    cell.rings.append((outer, None))
    return outer


# LINK RESISTANCE
# The kit's high-end corner values from its Magic extraction rules, so that a printed link is an upper bound.
SHEET_OHMS = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
              "TopMetal1": 0.021, "TopMetal2": 0.015}
VIA_OHMS = {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2}


def link_ohms(wires=(), vias=()):
    """Resistance of a link drawn as wires in series, each (layer, length, width) in um, and via arrays in series,
    each (layer, count)."""
    total = 0.0
    for layer, length, width in wires:
        if length < 0 or width <= 0:
            raise ValueError(f"{layer} wire of {length} by {width} um")
        total += SHEET_OHMS[layer] * length / width
    for layer, count in vias:
        if count < 1:
            raise ValueError(f"{layer} array of {count} vias")
        total += VIA_OHMS[layer] / count
    return total


if __name__ == "__main__":
    snapshot(*sys.argv[1:3])
