import os
import sys
from collections import defaultdict
from itertools import combinations

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from cell import METAL1, METAL3, METAL4, TEXT, TOP_METAL2, VIA1, pya, um  # noqa: E402

WIRE = 0.3           # Metal3 runs and Metal4 columns
SLOT = 1.4           # column pitch, with room for a detour between two columns
FIRST_SLOT = 1.0     # fold edge to its first column
CHANNEL = 30.0       # fold to each output stage
BUS_GAP = 9.0        # fold to CMFB, for the buses that cross to the m side
STACK_GAP = 4.0      # output stage to bias
STRAP = 3.0          # TopMetal2 supply straps
VDD_STRAP = 4.3      # strap centres from the outer edge of a channel
VSS_STRAP = 9.8
SPACE = 0.21         # Metal3 and Metal4
TOP = 4.0            # upper end of the port columns

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("arudriver")


# LEAF CELLS

class Leaf:
    """A cell drawn into build/gds/, with the Via1 points along each port's riser or pin, lowest first."""

    def __init__(self, name):
        source = pya.Layout()
        source.read(os.path.join(ROOT, "build/gds", f"{name}.gds"))
        drawn = source.top_cell()
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(drawn)
        self.box = drawn.dbbox()
        metal1 = pya.Region(drawn.begin_shapes_rec(source.layer(*METAL1))).merged()
        via1 = pya.Region(drawn.begin_shapes_rec(source.layer(*VIA1)))
        self.taps = {}
        for shape in drawn.shapes(source.layer(METAL1[0], TEXT)).each():
            text = shape.text
            riser = next(polygon for polygon in metal1.each() if polygon.inside(pya.Point(text.x, text.y)))
            self.taps[text.string] = sorted((via.bbox().center().y * source.dbu, via.bbox().center().x * source.dbu)
                                            for via in (via1 & pya.Region(riser)).each())

    def place(self, left, top_edge, mirrored=False):
        """An instance with its bounding box's left edge at left and its top at top_edge; mirrored about x."""
        dy = top_edge - self.box.top
        trans = pya.DTrans(pya.DTrans.M90, left + self.box.right, dy) if mirrored else pya.DTrans(left - self.box.left, dy)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), trans))
        return Placed(self, trans)


class Placed:
    def __init__(self, leaf, trans):
        self.leaf, self.trans = leaf, trans
        self.box = trans * leaf.box

    def tap(self, port, index=0):
        y, x = self.leaf.taps[port][index]
        point = self.trans * pya.DPoint(x, y)
        return point.x, point.y


fold, classab, cmfb, bias = (Leaf(name) for name in ("aru_fold", "aru_classab", "aru_cmfb", "aru_bias"))

# FLOORPLAN
# The fold stands on x = 0 with the output stages mirrored about it, the CMFB under the fold and the bias under
# the p side, mirrored too, so that every leaf port faces a channel.
half = fold.box.width() / 2
edge = half + CHANNEL
xfold = fold.place(-half, 0)

# The output stages are raised so that their upper gp tap lies midway between the fold's gp_p and gp_m pins,
# which leaves the two gate wires equal without a detour.
middle = (xfold.tap("gp_p")[1] + xfold.tap("gp_m")[1]) / 2
stage_top = middle - classab.taps["gp"][-1][0] + classab.box.top
xoutp = classab.place(-edge - classab.box.width(), stage_top)
xoutm = classab.place(edge, stage_top, mirrored=True)
xcmfb = cmfb.place(-cmfb.box.width() / 2, xfold.box.bottom - BUS_GAP)
xbias = bias.place(-edge - bias.box.width(), xoutp.box.bottom - STACK_GAP, mirrored=True)


# WIRES

lengths = defaultdict(float)
runs = []            # (layer, net, box) of every top-level wire
columns = defaultdict(list)
straps = defaultdict(list)


def shape(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(layer, net, x0, y0, x1, y1):
    half_width = WIRE / 2
    box = pya.DBox(min(x0, x1) - half_width, min(y0, y1) - half_width, max(x0, x1) + half_width, max(y0, y1) + half_width)
    top.shapes(layout.layer(*layer)).insert(box)
    runs.append((layer, net, box))
    lengths[net] += abs(x1 - x0) + abs(y1 - y0)


def stack(x, y, bottom, upper, size=1):
    via = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": upper, "vn_columns": size, "vn_rows": size})
    top.insert(pya.DCellInstArray(via.cell_index(), pya.DTrans(x, y)))


def label(layer, net, x, y):
    top.shapes(layout.layer(layer[0], TEXT)).insert(pya.DText(net, x, y))


def link(net, x, *taps):
    """A Metal3 run from each tap, on its leaf's Metal2 track, across to the Metal4 column of net at x."""
    for tap_x, tap_y in taps:
        stack(tap_x, tap_y, "Metal2", "Metal3")
        wire(METAL3, net, tap_x, tap_y, x, tap_y)
        stack(x, tap_y, "Metal3", "Metal4")
        columns[net, x].append(tap_y)


def feed(net, x, tap):
    """A Metal3 run from a supply tap to the TopMetal2 strap at x."""
    tap_x, tap_y = tap
    stack(tap_x, tap_y, "Metal2", "Metal3")
    wire(METAL3, net, tap_x, tap_y, x, tap_y)
    stack(x, tap_y, "Metal3", "TopMetal2", 2)   # 2 by 2 for the Metal4 pad's area
    straps[net, x].append(tap_y)


def slot(side, index):
    return side * (half + FIRST_SLOT + index * SLOT)


# OUTPUT STAGES AND THEIR SIDE OF THE FOLD
# Each side's taps are the mirror of the other's. Where the fold's own tracks leave the p and m wires 1.4 um
# apart, the shorter gets a detour below.
for side, stage, suffix in ((-1, xoutp, "p"), (1, xoutm, "m")):
    link(f"cp_{suffix}", slot(side, 0), xfold.tap(f"cp_{suffix}", 0), stage.tap("cp"))
    link(f"gp_{suffix}", slot(side, 1), xfold.tap(f"gp_{suffix}"), stage.tap("gp", -1))
    link(f"cn_{suffix}", slot(side, 2), xfold.tap(f"cn_{suffix}", 1), stage.tap("cn"))
    link(f"gn_{suffix}", slot(side, 3), xfold.tap(f"gn_{suffix}"), stage.tap("gn", 0))
    link(f"vin{suffix}", slot(side, 4), xfold.tap(f"vin{suffix}", -1))
    link(f"vout{suffix}", slot(side, 5), stage.tap("out", 0), xcmfb.tap(f"vout{suffix}"))
    link("vbp", slot(side, 7), stage.tap("vbp"))
    link("vbn", slot(side, 8), stage.tap("vbn"))
    link("pd", slot(side, 11 if side < 0 else 10), stage.tap("pd", -1))
    feed("vdd", side * (edge - VDD_STRAP), stage.tap("vdd", 1))   # clear of the fold's vdd stack, for TV2.b
    feed("vss", side * (edge - VSS_STRAP), stage.tap("vss", 0))

# BIAS, FOLD AND CMFB, P SIDE
link("cmc", slot(-1, 6), xfold.tap("cmc"), xcmfb.tap("cmc", -1))
link("vbp", slot(-1, 7), xfold.tap("vbp"), xbias.tap("vbp", 1), xcmfb.tap("vbp"))
link("vbn", slot(-1, 8), xfold.tap("vbn"), xbias.tap("vbn", 1))
link("vcn", slot(-1, 9), xfold.tap("vcn"), xbias.tap("vcn", 1))
link("vcp", slot(-1, 10), xfold.tap("vcp"), xbias.tap("vcp", -1))
link("pd", slot(-1, 11), xbias.tap("pd", -1))
link("lp", slot(-1, 12), xbias.tap("lp", -1))
for tap in (xfold.tap("vdd"), xbias.tap("vdd", -1), xcmfb.tap("vdd")):
    feed("vdd", -(edge - VDD_STRAP), tap)
for tap in (xfold.tap("vss"), xbias.tap("vss", -1), xcmfb.tap("vss", -1)):
    feed("vss", -(edge - VSS_STRAP), tap)

# CMFB, M SIDE
link("vref", slot(1, 6), xcmfb.tap("vref"))
link("vbn", slot(1, 8), xcmfb.tap("vbn"))
link("vcn", slot(1, 9), xcmfb.tap("vcn"))
link("pd", slot(1, 10), xcmfb.tap("pd"))

# BUSES UNDER THE FOLD
for index, (net, left, right) in enumerate((("vbp", 7, 7), ("vbn", 8, 8), ("vcn", 9, 9), ("pd", 11, 10))):
    y = xfold.box.bottom - 1.5 - index * SLOT
    x0, x1 = slot(-1, left), slot(1, right)
    wire(METAL3, net, x0, y, x1, y)
    for x in (x0, x1):
        stack(x, y, "Metal3", "Metal4")
        columns[net, x].append(y)

# PORT ENDS
# The input columns run up to the top edge. The one from the lower tap ends lower by the same step, so both are
# equally long.
inputs = {suffix: next(y for (net, _), ys in columns.items() if net == f"vin{suffix}" for y in ys) for suffix in "pm"}
for suffix, side in (("p", -1), ("m", 1)):
    columns[f"vin{suffix}", slot(side, 4)].append(TOP - (max(inputs.values()) - inputs[suffix]))
columns["pd", slot(-1, 11)].append(TOP)
columns["lp", slot(-1, 12)].append(TOP)
columns["vref", slot(1, 6)].append(xcmfb.box.bottom - 1.0)


# EQUAL P AND M LENGTHS
# A detour steps the shorter column sideways by half the difference, into the free half of its slot, for a
# stretch with no tap, at a height where no Metal3 run crosses.
PAIRS = ("cp_", "gp_", "cn_", "gn_", "vin", "vout")
RISE = SLOT
detours = {}
stubs = {}


def column_length(net):
    return lengths[net] + sum(max(ys) - min(ys) for (name, _), ys in columns.items() if name == net)


def free(x0, x1, y):
    near = pya.DBox(min(x0, x1) - WIRE, y - WIRE - SPACE, max(x0, x1) + WIRE, y + WIRE + SPACE)
    return not any(layer == METAL3 and box.overlaps(near) for layer, _, box in runs)


for role in PAIRS:
    longer, shorter = sorted((role + "p", role + "m"), key=column_length, reverse=True)
    difference = column_length(longer) - column_length(shorter)
    if difference < 1e-6:
        continue
    if abs(difference - SLOT) > 1e-6:
        raise ValueError(f"{shorter} is {difference:.3f} um shorter than {longer}, and a detour makes up {SLOT} um only")
    x, ys = next((x, ys) for (net, x), ys in columns.items() if net == shorter)
    aside = x + (SLOT / 2 if x > 0 else -SLOT / 2)
    low, high = min(ys), max(ys)
    candidates = sorted((low + 1.0 + 0.35 * step for step in range(int((high - low - 2.0 - RISE) / 0.35) + 1)),
                        key=lambda y: abs(y - (low + high - RISE) / 2))
    found = next((y for y in candidates
                  if all(tap < y - 1.0 or tap > y + RISE + 1.0 for tap in ys) and free(x, aside, y) and free(x, aside, y + RISE)),
                 None)
    if found is None:
        # A column too short for a detour (when a leaf cell's size changes) gets a dead-end stub of the
        # difference below its lower tap instead. The spacing check below still holds it to the other wires.
        stubs[shorter, x] = low - difference
    else:
        detours[shorter, x] = aside, found


# COLUMNS
for (net, x), ys in columns.items():
    low, high = min(ys), max(ys)
    if (net, x) in detours:
        aside, y = detours[net, x]
        wire(METAL4, net, x, low, x, y)
        wire(METAL4, net, x, y + RISE, x, high)
        for level in (y, y + RISE):
            wire(METAL3, net, x, level, aside, level)
            stack(x, level, "Metal3", "Metal4")
            stack(aside, level, "Metal3", "Metal4")
        wire(METAL4, net, aside, y, aside, y + RISE)
    else:
        wire(METAL4, net, x, stubs.get((net, x), low), x, high)

for role in PAIRS:
    if abs(lengths[role + "p"] - lengths[role + "m"]) > 1e-6:
        raise ValueError(f"{role}p is {lengths[role + 'p']:.3f} um and {role}m {lengths[role + 'm']:.3f} um")


# SUPPLIES ON TOPMETAL2
# vdd comes in along the top edge and vss along the bottom, each down or up its straps in both channels.
rail_vdd = TOP + 2.0 + STRAP / 2
rail_vss = xcmfb.box.bottom - 3.0 - STRAP / 2
for (net, x), ys in straps.items():
    end = min(ys) - 1.0 if net == "vdd" else max(ys) + 1.0
    rail = rail_vdd if net == "vdd" else rail_vss
    shape(TOP_METAL2, x - STRAP / 2, rail, x + STRAP / 2, end)
for net, rail, x in (("vdd", rail_vdd, edge - VDD_STRAP), ("vss", rail_vss, edge - VSS_STRAP)):
    shape(TOP_METAL2, -x - STRAP / 2, rail - STRAP / 2, x + STRAP / 2, rail + STRAP / 2)
    label(TOP_METAL2, net, 0, rail)

# PORT LABELS
for net, x, y in (("vinp", slot(-1, 4), max(columns["vinp", slot(-1, 4)])), ("vinm", slot(1, 4), TOP),
                  ("voutp", slot(-1, 5), xoutp.tap("out", 0)[1]), ("voutm", slot(1, 5), xoutm.tap("out", 0)[1]),
                  ("pd", slot(-1, 11), TOP), ("lp", slot(-1, 12), TOP), ("vref", slot(1, 6), xcmfb.box.bottom - 1.0)):
    label(METAL4, net, x, y)

# SPACING OF THE TOP-LEVEL WIRES
# A short between two of them would show in LVS only as a mismatch, so it is caught here first.
for layer in (METAL3, METAL4):
    regions = defaultdict(pya.Region)
    for each, net, box in runs:
        if each == layer:
            regions[net].insert(pya.Box(um(box.left), um(box.bottom), um(box.right), um(box.top)))
    for first, second in combinations(regions, 2):
        if not regions[first].sized(um(SPACE) - 1).interacting(regions[second]).is_empty():
            raise ValueError(f"{first} and {second} come closer than {SPACE} um on layer {layer[0]}")

os.makedirs(os.path.join(ROOT, "build/gds"), exist_ok=True)
layout.write(os.path.join(ROOT, "build/gds/arudriver.gds"))
