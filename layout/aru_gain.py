import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from cell import (CAP_PITCH, METAL1, METAL2, METAL3, METAL5, PITCH, PLATE, PLATE_GAP, PLATE_TRACKS, TOP_METAL1,  # noqa: E402
                  TRACK, WELL_MARGIN, Cell, Track, capacitor, link_ohms, part, put, read_passives, stack, um, unit, well)

SPICE = os.path.join(ROOT, "spice/aru_gain.spice")
GDS = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/aru_gain.gds")

VIA1, VIA2 = (19, 0), (29, 0)
VIA, VIA_SPACE, VIA_MARGIN = 0.19, 0.22, 0.06
ARRAY_SPACE = 0.29   # across the rows, for V1.b1 in arrays of more than three rows and columns
ROW_UNITS = 15       # units of one string in a row; odd, so that every row enters at the top and leaves at the bottom
BODY_GAP = 1.0       # unit body to unit body
STAGGER = 1.5        # m units stand higher, so that the p and m links pass each other on Metal2
PAD = 1.2            # Metal1 at each head, and the link over it: three rows of vias
PIN = 3.0            # a pin's Metal1 beyond its head's pad, all of it under vias
CLEARANCE = 0.5      # Metal2 link to the nearest tap track
TIE_CLEARANCE = 1.0  # resistor implants to the tie ring
GATE_GAP = 3.0       # string ring to the tap gates' rings
GROUP_GAP = 3.0      # n-well to a ptap ring, for NBL.c
LEAD_GAP = 1.0       # string ring to the phase-lead caps' plates

gain = Cell("aru_gain", SPICE)
passives = read_passives(SPICE)
element = {name: one for name, one in passives.items() if one.model != "cap_cmim"}
layer = gain.layout.layer


# STRINGS AND TAPS FROM THE NETLIST

def string(pin):
    """The units of the string that starts at pin, in order, and the node after each (the pin first)."""
    following = {}
    for one in element.values():
        if one.plus in following:
            raise ValueError(f"{one.plus} starts two resistors")
        following[one.plus] = one
    units, nodes = [], [pin]
    while nodes[-1] in following:
        units.append(following[nodes[-1]])
        nodes.append(units[-1].minus)
        if len(units) > len(element):
            raise ValueError(f"the string from {pin} closes on itself")
    return units, nodes


strings = {side: string(pin) for side, pin in (("p", "ainp"), ("m", "ainm"))}
sizes = {(one.model, one.width, one.length) for units, _ in strings.values() for one in units}
count = len(strings["p"][0])
if len(sizes) != 1 or len(strings["m"][0]) != count or count % ROW_UNITS:
    raise ValueError(f"strings of {count} and {len(strings['m'][0])} units of {sorted(sizes)}")
if any(nodes[-1] not in gain.ports for _, nodes in strings.values()):
    raise ValueError("a string ends on no port")
model, width, length = sizes.pop()


def taps(nodes):
    """Units from the pin of every inner node that a transistor touches."""
    inner = {node: index for index, node in enumerate(nodes[1:-1], 1)}
    return sorted({inner[net] for one in gain.devices.values() for net in (one.drain, one.source) if net in inner})


tapped = {side: taps(nodes) for side, (_, nodes) in strings.items()}

# UNIT CELL
# Columns alternate p and m units with a dummy at each end, and p units take the odd columns. Every other row runs
# from right to left, so that a string passes to the next row in the same column.
segment = gain.layout.create_cell(model, "SG13_dev", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0})
heads = sorted((shape.bbox().to_dtype(0.001) for shape in segment.each_shape(layer(*METAL1))), key=lambda box: box.bottom)
extent = segment.dbbox()
head_left, head_right = heads[0].left, heads[0].right
low_pad = (heads[0].top - PAD, heads[0].top)
high_pad = (heads[1].bottom, heads[1].bottom + PAD)
rows = count // ROW_UNITS
columns = 2 * ROW_UNITS + 2
pitch = width + BODY_GAP
left = -(columns * pitch - BODY_GAP) / 2


def column(side, index):
    row, position = divmod(index, ROW_UNITS)
    if row % 2:
        position = ROW_UNITS - 1 - position
    return row, 2 * position + (1 if side == "p" else 2)


def lift(col):
    return 0 if col % 2 else STAGGER


# Tap tracks: channel c lies above row c, and each channel holds as many as the busiest.
def channel(index):
    """Channel of the link after the unit index, and whether the link joins two rows."""
    row, position = divmod(index, ROW_UNITS)
    if position == ROW_UNITS - 1:
        return row + 1, True
    return (row + 1 if position % 2 == 0 else row), False


channels = [channel(index - 1)[0] for side in tapped for index in tapped[side]]
tracks_per_channel = max([channels.count(each) for each in set(channels)] + [1])
gap = 2 * CLEARANCE + TRACK + (tracks_per_channel - 1) * PITCH
row_pitch = STAGGER + high_pad[1] - low_pad[0] + gap


def origin(row, col):
    return left + col * pitch, -row * row_pitch + lift(col)


def pad(row, col, top):
    x, y = origin(row, col)
    low, high = high_pad if top else low_pad
    return (x + head_left, y + low, x + head_right, y + high)


def vias(via, box):
    """An array of vias filling box, less its margin. Returns their count."""
    x0, y0, x1, y1 = box
    step_x, step_y = VIA + ARRAY_SPACE, VIA + VIA_SPACE
    across = int((x1 - x0 - 2 * VIA_MARGIN + ARRAY_SPACE) / step_x + 1e-9)
    up = int((y1 - y0 - 2 * VIA_MARGIN + VIA_SPACE) / step_y + 1e-9)
    if across < 1 or up < 1:
        raise ValueError(f"no room for a via in {box}")
    start_x = (x0 + x1 - across * step_x + ARRAY_SPACE) / 2
    start_y = (y0 + y1 - up * step_y + VIA_SPACE) / 2
    for i in range(across):
        for j in range(up):
            x, y = start_x + i * step_x, start_y + j * step_y
            gain.box(via, x, y, x + VIA, y + VIA)
    return across * up


# UNITS, DUMMIES AND PADS
for row in range(rows):
    for col in range(columns):
        x, y = origin(row, col)
        gain.top.insert(pya.CellInstArray(segment.cell_index(), pya.Trans(um(x), um(y))))
        for top in (False, True):
            gain.box(METAL1, *pad(row, col, top))

# LINKS
# A link within a row is a piece of its unit cell, the same for every unit of a string. Only the links
# between rows, the pins and the outputs add to the string, so the script prints their resistance.
unit_link = None
for side, (units, nodes) in strings.items():
    for index in range(count - 1):
        (row, first), (next_row, second) = column(side, index), column(side, index + 1)
        if row == next_row:
            top = index % ROW_UNITS % 2 == 1
            ends = [pad(row, col, top) for col in (first, second)]
            band = (min(end[0] for end in ends), ends[0][1], max(end[2] for end in ends), ends[0][3])
            gain.box(METAL2, *band)
            arrays = [vias(VIA1, end) for end in ends]
            span = abs(second - first) * pitch
            unit_link = link_ohms([("Metal2", span, PAD)], [("Via1", arrays[0]), ("Via1", arrays[1])])
        else:
            upper, lower = pad(row, first, False), pad(next_row, first, True)
            gain.box(METAL1, upper[0], lower[1], upper[2], upper[3])
            x, y = origin(row, first)
            below = origin(next_row, first)[1]
            span = (y + heads[0].bottom) - (below + heads[1].top)
            ohms = link_ohms([("Metal1", span, head_right - head_left)])
            print(f"link {nodes[index + 1]} = {ohms:.3f} Ohm (between rows, Metal1 {span:.2f} by {head_right - head_left:.2f} um)")
print(f"unit link = {unit_link:.3f} Ohm (inside every unit)")

# PINS AND OUTPUTS
# Each is its head's Metal1 carried on to a via array, where the level above lands on Metal2.
pins = {}
pin_top = high_pad[1] + STAGGER + PIN
pin_bottom = -(rows - 1) * row_pitch + low_pad[0] - PIN
for side, (units, nodes) in strings.items():
    for net, index, top in ((nodes[0], 0, True), (nodes[-1], count - 1, False)):
        row, col = column(side, index)
        near = pad(row, col, top)
        x0, x1 = near[0], near[2]
        if top:
            gain.box(METAL1, x0, near[1], x1, pin_top)
            landing = (x0, pin_top - PIN, x1, pin_top)
            head = origin(row, col)[1] + heads[1].top
            span = (pin_top - PIN / 2) - head
        else:
            gain.box(METAL1, x0, pin_bottom, x1, near[3])
            landing = (x0, pin_bottom, x1, pin_bottom + PIN)
            head = origin(row, col)[1] + heads[0].bottom
            span = head - (pin_bottom + PIN / 2)
        gain.box(METAL2, *landing)
        array = vias(VIA1, landing)
        gain.label(net, (x0 + x1) / 2, (landing[1] + landing[3]) / 2)
        pins[net] = link_ohms([("Metal1", span, x1 - x0)], [("Via1", array)])
        print(f"link {net} = {pins[net]:.3f} Ohm (Metal1 {span:.2f} by {x1 - x0:.2f} um, {array} Via1)")

# TAPS
# Each tap is a via on its link. A Metal3 stub takes it over the other string's links to a Metal2 track along
# its channel, and the track runs to the riser that joins the tap gates.
def channel_top(number):
    return -(number - 1) * row_pitch + low_pad[0]


slots = {}
tap_channel = {}
for side, (units, nodes) in strings.items():
    for index in tapped[side]:
        number, between_rows = channel(index - 1)
        slot = slots.setdefault(number, 0)
        slots[number] += 1
        y = channel_top(number) - CLEARANCE - TRACK / 2 - slot * PITCH
        row, first = column(side, index - 1)
        if between_rows:
            x = origin(row, first)[0] + width / 2
            gain.via(x, y)
        else:
            middle = (first + column(side, index)[1]) // 2
            x = origin(row, middle)[0] + width / 2
            near = pad(row, first, (index - 1) % ROW_UNITS % 2 == 1)
            band = (near[1] + near[3]) / 2
            gain.box(METAL3, x - TRACK / 2, min(band, y) - TRACK / 2, x + TRACK / 2, max(band, y) + TRACK / 2)
            for level in (band, y):
                gain.box(VIA2, x - VIA / 2, level - VIA / 2, x + VIA / 2, level + VIA / 2)
        gain.tracks.append(Track(nodes[index], y, [x]))
        tap_channel[nodes[index]] = number

# STRING RING
# Both heads of every dummy go to the ring, so that LVS drops the dummies.
inner_left = left + extent.left - TIE_CLEARANCE
inner_right = left + (columns - 1) * pitch + extent.right + TIE_CLEARANCE
inner_top = max(pin_top + 0.5, channel_top(0) + 0.5, STAGGER + extent.top + TIE_CLEARANCE)
inner_bottom = min(pin_bottom - 0.5, channel_top(rows) - gap - 0.5, -(rows - 1) * row_pitch + extent.bottom - TIE_CLEARANCE)
string_ring = gain.ring(inner_left, inner_bottom, inner_right, inner_top, "ptap", "vss")
for row in range(rows):
    for top in (False, True):
        for col, edge in ((0, inner_left - 0.5), (columns - 1, inner_right + 0.5)):
            near = pad(row, col, top)
            gain.box(METAL1, edge, near[1], near[2] if col == 0 else near[0], near[3])

# TAP GATES
# The gates stand right of the strings, beside their tap tracks, in one well between each pair of channels. Even
# channels put their NMOS above their tracks and their PMOS below them, odd channels the other way round, so that
# every well holds one kind.
def gate_nets(units):
    return [net for net in dict.fromkeys(one.gate for one in units) if net]


mos = list(gain.devices.values())
gates = {}
for one in mos:
    for net in (one.drain, one.source):
        if net in tap_channel:
            number = tap_channel[net]
            gates.setdefault(number if (one.model == "sg13_hv_nmos") == (number % 2 == 0) else number + 1, []).append(one)
for space, devices in sorted(gates.items()):
    tie, net = ("ptap", "vss") if space % 2 == 0 else ("ntap", "vdd")
    row = [unit(devices[0], dummy=True)] + [unit(one) for one in devices] + [unit(devices[0], dummy=True)]
    piece = part(gain, f"aru_gain_gates_{space}")
    outer = well(piece, 0, row, tie, net, gate_nets(row))
    height = outer[3] - outer[1]
    margin = WELL_MARGIN if tie == "ntap" else 0
    if space == 0:
        y = channel_top(0) + CLEARANCE + margin
    elif space > rows:
        y = channel_top(rows) - gap - CLEARANCE - margin - height
    else:
        y = (channel_top(space) + channel_top(space - 1) - gap - height) / 2
    put(gain, piece, string_ring[2] + GATE_GAP, y)

# DECODER
# NMOS under the strings, then PMOS; the string ring joins the NMOS ring at vss.
tap_gates = {one.name for devices in gates.values() for one in devices}
logic = {model: [unit(one) for one in mos if one.model == model and one.name not in tap_gates]
         for model in ("sg13_hv_nmos", "sg13_hv_pmos")}
top = min(outer[1] for outer, _ in gain.rings) - WELL_MARGIN - GROUP_GAP
outer = well(gain, top, logic["sg13_hv_nmos"], "ptap", "vss", gate_nets(logic["sg13_hv_nmos"]))
gain.box(METAL1, -1.0, outer[3] - 0.5, 1.0, string_ring[1] + 0.5)
well(gain, outer[1] - WELL_MARGIN - GROUP_GAP, logic["sg13_hv_pmos"], "ntap", "vdd", gate_nets(logic["sg13_hv_pmos"]))

# PHASE-LEAD CAPS
# Side by side right of the strings, under the tap gates. Each bottom plate is tabbed down to a Metal3 wire that runs
# straight from its string's output end along the last row's pads, and each top plate up to a Metal2 track that its
# summing node's riser joins. The string whose end lies further left takes the left cap.
outputs = {}
for side, (units, nodes) in strings.items():
    row, col = column(side, count - 1)
    x0, y0, x1, y1 = pad(row, col, False)
    outputs[nodes[-1]] = ((x0 + x1) / 2, (y0 + y1) / 2)
    summing = {net for one in mos for net in (one.drain, one.source) if {one.drain, one.source} & set(nodes[1:-1])}
    leads = [one for one in passives.values() if one.model == "cap_cmim" and one.minus == nodes[-1]]
    if len(leads) != 1 or {leads[0].plus} != summing - set(nodes):
        raise ValueError(f"the string ending on {nodes[-1]} has no phase-lead cap to its summing node")
leads = sorted((one for one in passives.values() if one.model == "cap_cmim"), key=lambda one: outputs[one.minus][0])
if len(leads) != len(outputs) or len({(one.width, one.length) for one in leads}) != 1:
    raise ValueError("the phase-lead caps are not one equal pair")

x = string_ring[2] + LEAD_GAP
plate_bottom = max(y for _, y in outputs.values()) + PLATE_TRACKS
for index, one in enumerate(leads):
    mim = capacitor(gain, one, x + PLATE, plate_bottom + PLATE)
    centre = (mim[0] + mim[2]) / 2
    end_x, end_y = outputs[one.minus]
    stack(gain, end_x, end_y, "Metal1", "Metal3")
    gain.box(METAL3, end_x, end_y - TRACK / 2, centre, end_y + TRACK / 2)
    stack(gain, centre, end_y, "Metal3", "Metal5")
    gain.box(METAL5, centre - 0.5, end_y - 0.4, centre + 0.5, mim[1] + 1.0)
    track_y = mim[3] + PLATE + PLATE_TRACKS + CAP_PITCH * index
    gain.box(TOP_METAL1, centre - 0.82, mim[3] - 1.0, centre + 0.82, track_y + 0.82)
    stack(gain, centre, track_y, "Metal2", "TopMetal1")
    gain.tracks.append(Track(one.plus, track_y, [centre]))
    x = mim[2] + PLATE + PLATE_GAP
# The pair's extent counts as a ring, so that finish() keeps the risers outside it.
gain.rings.append(((string_ring[2] + LEAD_GAP, min(y for _, y in outputs.values()) - 0.5, x - PLATE_GAP,
                    track_y + 1.0), None))

# Every net of the tap gates has its riser on the right, clear of the strings. The pins and outputs are labelled on
# their own pads.
beside_taps = {track.net for track in gain.tracks if track.xs and min(track.xs) > string_ring[2]} | set(tap_channel)
gain.ports = [net for net in gain.ports if net not in pins]
gain.finish(GDS, right=lambda net: net in beside_taps)
box = gain.top.dbbox()
print(f"size = {box.width():.1f} by {box.height():.1f} um")
