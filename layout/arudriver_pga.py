import os
import sys
from collections import defaultdict
from itertools import combinations

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from cell import METAL1, METAL2, METAL3, METAL4, METAL5, TEXT, TOP_METAL1, TOP_METAL2, VIA1, link_ohms, pya, um  # noqa: E402

GDS = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/arudriver_pga.gds")

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5,
          "TopMetal1": TOP_METAL1, "TopMetal2": TOP_METAL2}
CUTS = {"Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0)}
SPACE = {METAL1: 0.22, METAL2: 0.24, METAL3: 0.24, METAL4: 0.24, METAL5: 0.24, TOP_METAL1: 1.64, TOP_METAL2: 2.0}

WIRE = 0.3           # Metal3 runs and Metal4 columns
SLOT = 1.4
GAP = 5.0            # amplifier top edge to aru_gain's bottom edge
STRAP = 3.0          # TopMetal2 supply straps and rails, as in the amplifier
VIA_PITCH = (0.48, 0.41)   # Via2 to Via4 in arrays of more than three rows and columns, across and up
TOP_VIA_PITCH = 0.84       # TopVia1
TOP_VIA_MARGIN = 0.42      # TopMetal1 beyond its TopVia1
PAD = 0.5                  # square pad of 0.25 um2, over the 0.144 um2 of M3.d to M5.d

# String ends: the Metal2 landing of each string end is carried on below it, toward the decoder's first
# Metal2 track, and away from the other end, so that each level of the stack above gets about a thousand vias.
END_REACH = 15.5     # landing's inner edge to the far edge of its Metal2
END_DEPTH = 12.49    # Metal2 below the landing's top, 0.6 um clear of that track for M2.f
# Amplifier end: Metal4 is free around the top of each output column, between the cn and vbp columns and from
# the gn column's top to the foot of the input column, so the output stack stands there.
AMP_PAD_WIDTH = 6.2
AMP_PAD_BELOW = 19.4     # column top to the pad's foot
AMP_PAD_ABOVE = 7.6      # and to its head
AMP_PAD_INWARD = 0.7     # pad centre from the output column, toward the fold
# TopMetal1 of each output: beside the input column over the amplifier, wide once clear of its TopMetal1 pads,
# and nowhere wider than the 30 um of Slt.c.
INPUT_CLEARANCE = 2.0    # TopMetal1 edge to the input column's centre line
FOOT_CLEARANCE = 2.1     # TopMetal1 foot below the input column's foot
OUTER = 57.8             # outer edge over the channel, 1.64 um from the supply straps' TopMetal1 pads
WIDE_FROM = -12.0        # where it widens, 1.64 um above the highest of those pads
WIDE_OUTER = 72.0
BAND = 28.0              # height of the band to the string ends
MIDDLE_SPACE = 1.7       # p and m TopMetal1 either side of x = 0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("arudriver_pga")


# DRAWN CELLS

class Drawn:
    """A cell drawn into build/gds/, its labels and, for Metal1 labels, the Via1 points along each riser, lowest first."""

    def __init__(self, name):
        source = pya.Layout()
        source.read(os.path.join(ROOT, "build/gds", f"{name}.gds"))
        drawn = source.top_cell()
        if drawn.name != name:
            raise ValueError(f"build/gds/{name}.gds holds {drawn.name}")
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(drawn)
        self.box = drawn.dbbox()
        self.labels = {}
        for metal in METALS.values():
            index = source.find_layer(metal[0], TEXT)
            if index is not None:
                for shape in drawn.shapes(index).each():
                    self.labels[shape.text.string] = (metal, shape.text.x * source.dbu, shape.text.y * source.dbu)
        metal1 = pya.Region(drawn.begin_shapes_rec(source.layer(*METAL1))).merged()
        via1 = pya.Region(drawn.begin_shapes_rec(source.layer(*VIA1)))
        self.taps = {}
        for net, (metal, x, y) in self.labels.items():
            if metal == METAL1:
                riser = next(polygon for polygon in metal1.each() if polygon.inside(pya.Point(um(x), um(y))))
                self.taps[net] = sorted((via.bbox().center().y * source.dbu, via.bbox().center().x * source.dbu)
                                        for via in (via1 & pya.Region(riser)).each())

    def place(self, trans):
        top.insert(pya.DCellInstArray(self.cell.cell_index(), trans))
        return Placed(self, trans)


class Placed:
    def __init__(self, drawn, trans):
        self.drawn, self.trans = drawn, trans
        self.box = trans * drawn.box

    def point(self, x, y):
        point = self.trans * pya.DPoint(x, y)
        return point.x, point.y

    def label(self, net):
        metal, x, y = self.drawn.labels[net]
        return (metal, *self.point(x, y))

    def tap(self, net, index=0):
        y, x = self.drawn.taps[net][index]
        return self.point(x, y)

    def region(self, metal):
        """The cell's metal on one layer, merged, where it is placed."""
        shapes = pya.Region(self.drawn.cell.begin_shapes_rec(layout.layer(*metal)))
        return shapes.transformed(pya.ICplxTrans(pya.DCplxTrans(self.trans), layout.dbu)).merged()

    def piece(self, metal, x, y):
        """The box around the cell's merged metal under a point."""
        found = [polygon for polygon in self.region(metal).each() if polygon.inside(pya.Point(um(x), um(y)))]
        if not found:
            raise ValueError(f"no {metal} of {self.drawn.cell.name} at ({x:.2f}, {y:.2f})")
        return found[0].bbox().to_dtype(layout.dbu)


amplifier, network, control = Drawn("arudriver"), Drawn("aru_gain"), Drawn("aru_ctrl")

# FLOORPLAN
# The amplifier stays where it was drawn. aru_gain stands above it, mirrored so that its string ends (p string to
# voutm, m string to voutp) face the output columns on their own sides, and placed so that the two ends lie either
# side of x = 0, midway between the columns.
xamp = amplifier.place(pya.DTrans())
ends = {net: network.labels[net][1] for net in ("voutp", "voutm")}
shift = (ends["voutp"] + ends["voutm"]) / 2
xgain = network.place(pya.DTrans(pya.DTrans.M90, shift, xamp.box.top + GAP - network.box.bottom))
if not xgain.label("voutp")[1] < 0 < xgain.label("voutm")[1]:
    raise ValueError("the string ends do not face their own output columns")
# aru_ctrl stands right of aru_gain and above the output plates of voutm, mirrored so that its outputs face
# aru_gain's gain pins and the amplifier's pd and lp, and its core-level inputs face out.
CONTROL_GAP = 8.0
CONTROL_FOOT = 72.0
xctrl = control.place(pya.DTrans(pya.DTrans.M90, xgain.box.right + CONTROL_GAP + control.box.right,
                                 CONTROL_FOOT - control.box.bottom))


# WIRES

runs = []            # (metal, net, box) of every top-level shape
anchors = defaultdict(list)   # (metal, net) -> points on a drawn cell's metal that a net lands on
lengths = defaultdict(float)


def shape(metal, net, x0, y0, x1, y1):
    box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layout.layer(*metal)).insert(box)
    runs.append((metal, net, box))
    return box


def wire(metal, net, x0, y0, x1, y1):
    half = WIRE / 2
    shape(metal, net, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
    lengths[net] += abs(x1 - x0) + abs(y1 - y0)


def stack(net, x, y, bottom, upper, columns=1, rows=1, top_columns=1, top_rows=1):
    """The kit's via stack at x, y; returns its metal boxes and cut counts by layer name."""
    via = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows,
        "vt1_columns": top_columns, "vt1_rows": top_rows, "vt2_columns": 1, "vt2_rows": 1})
    top.insert(pya.DCellInstArray(via.cell_index(), pya.DTrans(x, y)))
    boxes, cuts = {}, {}
    for name, metal in METALS.items():
        box = via.dbbox_per_layer(layout.layer(*metal))
        if not box.empty():
            boxes[name] = box.moved(pya.DVector(x, y))
            runs.append((metal, net, boxes[name]))
    for name, layer in CUTS.items():
        count = via.shapes(layout.layer(*layer)).size()
        if count:
            cuts[name] = count
    return boxes, cuts


def pads(net, x, y, metals):
    """Square pads under a lone via stack, for the minimum metal area of the levels that no wire leaves."""
    for metal in metals:
        shape(metal, net, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def land(net, metal, x, y):
    anchors[metal, net].append(pya.DPoint(x, y))


def label(metal, net, x, y):
    top.shapes(layout.layer(metal[0], TEXT)).insert(pya.DText(net, x, y))


def array(width, height, pitch, margin):
    """Columns and rows of an array of pitch that fits width by height with margin all round."""
    across, up = pitch if isinstance(pitch, tuple) else (pitch, pitch)
    cut = 0.19 if isinstance(pitch, tuple) else 0.42
    columns = int((width - 2 * margin - cut) / across + 1e-9) + 1
    rows = int((height - 2 * margin - cut) / up + 1e-9) + 1
    return columns, rows


# OUTPUT LINKS
# Each string end reaches its output column through one stack from Metal2 to TopMetal1 at each end and a
# TopMetal1 plate between them. The p side is drawn with side = -1 and the m side mirrors it.
links = {}
for net, side in (("voutp", -1), ("voutm", 1)):
    wires, vias = [], []

    # String end
    _, end_x, end_y = xgain.label(net)
    landing = xgain.piece(METAL2, end_x, end_y)
    inner = landing.right if side < 0 else landing.left
    far = inner + side * END_REACH
    region = shape(METAL2, net, inner, landing.top - END_DEPTH, far, landing.top - SPACE[METAL2])
    land(net, METAL2, end_x, end_y)
    columns, rows = array(region.width(), region.height(), VIA_PITCH, 0.05)
    centre = region.center()
    tm1_width = 2 * (abs(centre.x) - MIDDLE_SPACE / 2)
    top_columns, top_rows = array(tm1_width, region.height(), TOP_VIA_PITCH, TOP_VIA_MARGIN)
    boxes, cuts = stack(net, centre.x, centre.y, "Metal2", "TopMetal1", columns, rows, top_columns, top_rows)
    near = boxes["TopMetal1"]
    wires.append(("Metal2", abs(centre.x - (landing.left + landing.right) / 2) + abs(centre.y - end_y),
                  min(region.width(), region.height())))
    vias += [(name, count) for name, count in cuts.items()]

    # Amplifier end
    _, column_x, column_top = xamp.label(net)
    pad_x = column_x - side * AMP_PAD_INWARD
    pad_y = column_top + (AMP_PAD_ABOVE - AMP_PAD_BELOW) / 2
    columns, rows = array(AMP_PAD_WIDTH, AMP_PAD_BELOW + AMP_PAD_ABOVE, VIA_PITCH, 0.05)
    boxes, cuts = stack(net, pad_x, pad_y, "Metal4", "TopMetal1", columns, rows,
                        *array(AMP_PAD_WIDTH, AMP_PAD_BELOW + AMP_PAD_ABOVE, TOP_VIA_PITCH, TOP_VIA_MARGIN))
    land(net, METAL4, column_x, column_top)
    pad = boxes["TopMetal1"]
    vias += [(name, count) for name, count in cuts.items()]

    # TopMetal1 plate
    _, input_x, input_y = xamp.label(f"vin{net[4]}")
    input_foot = xamp.piece(METAL4, input_x, input_y).bottom
    beside = input_x + side * INPUT_CLEARANCE
    foot = input_foot - FOOT_CLEARANCE
    band_top, band_foot = near.top, near.top - BAND
    pieces = [shape(TOP_METAL1, net, side * OUTER, pad.center().y, pad.right if side < 0 else pad.left, foot),
              shape(TOP_METAL1, net, side * OUTER, foot, beside, WIDE_FROM),
              shape(TOP_METAL1, net, side * WIDE_OUTER, WIDE_FROM, beside, band_top),
              shape(TOP_METAL1, net, side * WIDE_OUTER, band_foot, side * MIDDLE_SPACE / 2, band_top)]
    path = [(pad.center().x, pad.center().y), (pieces[0].center().x, foot), (pieces[1].center().x, WIDE_FROM),
            (pieces[2].center().x, pieces[3].center().y), (near.center().x, near.center().y)]
    widths = [pieces[0].width(), pieces[1].width(), pieces[2].width(), pieces[3].height()]
    for (x0, y0), (x1, y1), width in zip(path, path[1:], widths):
        wires.append(("TopMetal1", abs(x1 - x0) + abs(y1 - y0), width))
        lengths[net] += abs(x1 - x0) + abs(y1 - y0)
    label(TOP_METAL1, net, pieces[2].center().x, pieces[2].center().y)

    links[net] = link_ohms(wires, vias)
    print(f"link {net} = {links[net]:.3f} Ohm (TopMetal1 {lengths[net]:.1f} um, "
          + ", ".join(f"{count} {name}" for name, count in vias) + ")")


# SUMMING NODES
# Each input column of the amplifier is carried up into the gap, along it on Metal3 and up a Metal4 column west of
# aru_gain to its riser. vinp takes a higher tap than vinm, and the column of the shorter wire stands further west by
# half the difference, so that both are equally long.
VIN_TAPS = {"vinp": 2, "vinm": 0}
GAP_RUNS = {"vinp": xamp.box.top + 2.0, "vinm": xamp.box.top + 2.0 + SLOT}
COLUMN = xgain.box.left - 1.0


def summing_length(net, column):
    tap_x, tap_y = xgain.tap(net, VIN_TAPS[net])
    _, input_x, input_top = xamp.label(net)
    input_top = xamp.piece(METAL4, input_x, input_top).top - WIRE / 2
    return abs(tap_x - column) + (tap_y - input_top) + abs(input_x - column)


difference = summing_length("vinp", COLUMN) - summing_length("vinm", COLUMN)
columns = {"vinp": COLUMN - max(0.0, -difference) / 2, "vinm": COLUMN - max(0.0, difference) / 2}
if 0 < abs(difference) / 2 < SLOT:
    raise ValueError(f"the summing-node columns would stand {abs(difference) / 2:.2f} um apart")
for net in ("vinp", "vinm"):
    tap_x, tap_y = xgain.tap(net, VIN_TAPS[net])
    _, input_x, input_y = xamp.label(net)
    input_top = xamp.piece(METAL4, input_x, input_y).top - WIRE / 2
    column, run = columns[net], GAP_RUNS[net]
    stack(net, tap_x, tap_y, "Metal2", "Metal3")
    land(net, METAL2, tap_x, tap_y)
    wire(METAL3, net, tap_x, tap_y, column, tap_y)
    stack(net, column, tap_y, "Metal3", "Metal4")
    wire(METAL4, net, column, tap_y, column, run)
    stack(net, column, run, "Metal3", "Metal4")
    wire(METAL3, net, column, run, input_x, run)
    stack(net, input_x, run, "Metal3", "Metal4")
    wire(METAL4, net, input_x, run, input_x, input_top)
    land(net, METAL4, input_x, input_y)
if abs(lengths["vinp"] - lengths["vinm"]) > 1e-3:
    raise ValueError(f"vinp is {lengths['vinp']:.3f} um and vinm {lengths['vinm']:.3f} um")
print(f"summing nodes = {lengths['vinp']:.2f} and {lengths['vinm']:.2f} um")


# SUPPLIES ON TOPMETAL2
# aru_gain's vdd and vss risers each feed a strap over its tap gates. The vdd strap meets the amplifier's upper rail,
# carried west along the amplifier's top edge, and the vss strap runs down past the amplifier to its lower rail,
# carried west along the bottom edge. The vss strap stands further out, clear of the vdd rail's end.
STRAPS = {"vdd": xgain.box.left + 18.8, "vss": xgain.box.left + 13.3}
for net, index in (("vdd", 0), ("vss", 0)):
    tap_x, tap_y = xgain.tap(net, index)
    strap = STRAPS[net]
    stack(net, tap_x, tap_y, "Metal2", "Metal3")
    land(net, METAL2, tap_x, tap_y)
    wire(METAL3, net, tap_x, tap_y, strap, tap_y)
    stack(net, strap, tap_y, "Metal3", "TopMetal2", 2, 2)
    _, rail_x, rail_y = xamp.label(net)
    rail = xamp.piece(TOP_METAL2, rail_x, rail_y)
    land(net, TOP_METAL2, rail_x, rail_y)
    shape(TOP_METAL2, net, strap - STRAP / 2, rail_y - STRAP / 2, rail.left, rail_y + STRAP / 2)
    shape(TOP_METAL2, net, strap - STRAP / 2, rail_y - STRAP / 2, strap + STRAP / 2, tap_y + 1.0)


# CONTROL
# Each shifter output runs on Metal3 to a Metal4 column in the channel between aru_gain and aru_ctrl. g0 and g1 go on
# to aru_gain's riser taps. pd and lp go down into the gap under aru_gain, west along it below the summing-node runs,
# and down the amplifier's own pd and lp columns to their tops.
CHANNEL = {"g1": 24.0, "g0": 25.0, "lp": 26.0, "pd": 27.0}
GAIN_TAPS = {"g1": 0, "g0": 1}
GAP_LEVELS = {"pd": xamp.box.top + 0.6, "lp": xamp.box.top + 1.4}
for net in ("g1", "g0", "lp", "pd"):
    column = CHANNEL[net]
    source_x, source_y = xctrl.tap(net, 0)
    stack(net, source_x, source_y, "Metal2", "Metal3")
    land(net, METAL2, source_x, source_y)
    wire(METAL3, net, source_x, source_y, column, source_y)
    stack(net, column, source_y, "Metal3", "Metal4")
    if net in GAIN_TAPS:
        tap_x, tap_y = xgain.tap(net, GAIN_TAPS[net])
        wire(METAL4, net, column, source_y, column, tap_y)
        stack(net, column, tap_y, "Metal3", "Metal4")
        wire(METAL3, net, column, tap_y, tap_x, tap_y)
        stack(net, tap_x, tap_y, "Metal2", "Metal3")
        land(net, METAL2, tap_x, tap_y)
    else:
        level = GAP_LEVELS[net]
        _, pin_x, pin_y = xamp.label(net)
        pin_top = xamp.piece(METAL4, pin_x, pin_y).top
        wire(METAL4, net, column, source_y, column, level)
        stack(net, column, level, "Metal3", "Metal4")
        wire(METAL3, net, column, level, pin_x, level)
        stack(net, pin_x, level, "Metal3", "Metal4")
        wire(METAL4, net, pin_x, level, pin_x, pin_top - WIRE / 2)
        land(net, METAL4, pin_x, pin_y)

# CONTROL SUPPLIES
# vdd comes down on TopMetal2, over the output plates, to the amplifier's upper rail. vss reaches the lower rail on a
# TopMetal1 column east of the output plates and west of the amplifier's capacitors.
CONTROL_VDD_TAP, CONTROL_VSS_TAP = 0, 0
VSS_COLUMN = 80.0
tap_x, tap_y = xctrl.tap("vdd", CONTROL_VDD_TAP)
stack("vdd", tap_x, tap_y, "Metal2", "TopMetal2")
pads("vdd", tap_x, tap_y, (METAL3, METAL4, METAL5))
land("vdd", METAL2, tap_x, tap_y)
_, rail_x, rail_y = xamp.label("vdd")
land("vdd", TOP_METAL2, tap_x, rail_y)
shape(TOP_METAL2, "vdd", tap_x - STRAP / 2, rail_y, tap_x + STRAP / 2, tap_y + 1.0)
tap_x, tap_y = xctrl.tap("vss", CONTROL_VSS_TAP)
stack("vss", tap_x, tap_y, "Metal2", "TopMetal1")
pads("vss", tap_x, tap_y, (METAL3, METAL4, METAL5))
land("vss", METAL2, tap_x, tap_y)
_, rail_x, rail_y = xamp.label("vss")
foot_x = rail_x + 45.0
shape(TOP_METAL1, "vss", tap_x - STRAP / 2, tap_y - STRAP / 2, VSS_COLUMN + STRAP / 2, tap_y + STRAP / 2)
shape(TOP_METAL1, "vss", VSS_COLUMN - STRAP / 2, rail_y - STRAP / 2, VSS_COLUMN + STRAP / 2, tap_y + STRAP / 2)
shape(TOP_METAL1, "vss", foot_x - STRAP / 2, rail_y - STRAP / 2, VSS_COLUMN + STRAP / 2, rail_y + STRAP / 2)
stack("vss", foot_x, rail_y, "TopMetal1", "TopMetal2", top_columns=2, top_rows=2)
land("vss", TOP_METAL2, foot_x, rail_y)


# PORT LABELS
# ainp and ainm stay on aru_gain's own pin pads, so that no top-level wire adds to Rin. The control pins are
# aru_ctrl's core-level inputs.
for net in ("ainp", "ainm"):
    label(METAL1, net, *xgain.label(net)[1:])
for net in ("pd", "lp", "g0", "g1"):
    label(METAL1, net, *xctrl.label(f"{net}c")[1:])
label(METAL1, "vddd", *xctrl.label("vddd")[1:])
for net in ("vref", "vdd", "vss"):
    metal, x, y = xamp.label(net)
    label(metal, net, x, y)


# TOP-LEVEL SHAPES AGAINST EACH OTHER
# A short would show in LVS only as a mismatch, so it is caught here first.
for metal, space in SPACE.items():
    regions = defaultdict(pya.Region)
    for each, net, box in runs:
        if each == metal:
            regions[net].insert(box.to_itype(layout.dbu))
    for first, second in combinations(regions, 2):
        if not regions[first].sized(um(space) - 1).interacting(regions[second]).is_empty():
            raise ValueError(f"{first} and {second} come closer than {space} um on layer {metal[0]}")

# TOP-LEVEL SHAPES AGAINST THE DRAWN CELLS
# Every piece of a drawn cell's metal that a top-level shape touches, or comes closer to than the layer's space,
# must be one that the shape's net lands on.
for metal, space in SPACE.items():
    drawn = xamp.region(metal) + xgain.region(metal) + xctrl.region(metal)
    for net in {net for each, net, _ in runs if each == metal}:
        mine = pya.Region([box.to_itype(layout.dbu) for each, owner, box in runs if each == metal and owner == net])
        for polygon in drawn.interacting(mine.sized(um(space) - 1)).each():
            if not any(polygon.inside(point.to_itype(layout.dbu)) for point in anchors[metal, net]):
                box = polygon.bbox().to_dtype(layout.dbu)
                raise ValueError(f"{net} on layer {metal[0]} meets a drawn cell's metal at {box}")

box = top.dbbox()
print(f"size = {box.width():.1f} by {box.height():.1f} um")
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
