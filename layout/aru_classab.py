import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from cell import (METAL1, METAL5, PITCH, RISER_PITCH, TOP_METAL1, WELL_MARGIN, Cell, Track,  # noqa: E402
                  beside, capacitor, part, read_passives, resistor, stack, unit, well)

GROUP_GAP = 3.0      # between n-wells of different nets, for NBL.c
MIM_GAP = 2.4        # keeps the joined top plates' notch above TM1.b
PLATE_GAP = 2.0      # Metal5 between caps

spice = os.path.join(ROOT, "spice/aru_classab.spice")
classab = Cell("aru_classab", spice)
device = classab.devices
passive = read_passives(spice)


def whole(name):
    return unit(device[name], device[name].fingers)


def dummy(name):
    return unit(device[name], dummy=True)


# PMOS OUTPUT ROW AND SUPPLY-SIDE SWITCHES
switches = [whole(name) for name in ("XMNS", "XMDP", "XMQP", "XMQFP")]
outputs = [dummy("XMPO"), whole("XMPD1"), whole("XMPO"), dummy("XMPO")]
outer = classab.group(0, switches, outputs, "ntap", "vdd", upper_gates=["vbp", "pd", "pdb"], lower_gates=["gp", "pa"])

# UPPER STACK DEVICE AND FLOATING PMOS
# Each sits on its own source, so each has a well of its own.
stacked = part(classab, "aru_classab_mpd2")
well(stacked, 0, [dummy("XMPD2"), whole("XMPD2"), dummy("XMPD2")], "ntap", "pa", ["vfp"])
floating = part(classab, "aru_classab_mfp")
well(floating, 0, [dummy("XMFP"), whole("XMFP"), dummy("XMFP")], "ntap", "gp", ["vfp"])
outer = beside(classab, [stacked, floating], outer[1] - 2 * WELL_MARGIN - GROUP_GAP, 2 * WELL_MARGIN + GROUP_GAP)

# NMOS OUTPUT ROW, STACK SOURCE AND GROUND-SIDE SWITCHES
upper = [dummy("XMNO"), whole("XMFN"), whole("XMND2"), whole("XMND1"), whole("XMNO"), dummy("XMNO")]
lower = [whole(name) for name in ("XMPS", "XMDN", "XMQN", "XMQFN")]
classab.group(outer[1] - WELL_MARGIN - GROUP_GAP, upper, lower, "ptap", "vss",
              upper_gates=["gn", "na", "vfn"], lower_gates=["vbn", "pd"])

# PASSIVES
# They stand left of the inner risers. Their tracks run above and below the rings to the port risers on the right.
top = max(box[3] for box, _ in classab.rings)
bottom = min(box[1] for box, _ in classab.rings)
inner = [net for net in dict.fromkeys(track.net for track in classab.tracks)
         if net not in classab.ports and sum(track.net == net for track in classab.tracks) > 1]
right = min(box[0] for box, _ in classab.rings) - 1.2 - RISER_PITCH * len(inner) - 1.0


def track(net, y, x):
    classab.tracks.append(Track(net, y, [x]))


# MILLER CAPS
miller_p, miller_n = passive["XCCP"], passive["XCCN"]
out = miller_p.plus
if miller_n.plus != out:
    raise ValueError("the Miller caps' top plates are drawn as one net")
n_box = capacitor(classab, miller_n, right - 0.6 - miller_n.width, top - 1.0 - miller_n.length)
p_box = capacitor(classab, miller_p, n_box[0] - MIM_GAP - miller_p.width, n_box[1])
p_y, n_y, out_y = top + 1.0, top + 1.0 + PITCH, top + 1.0 + 2 * PITCH

classab.box(METAL5, p_box[0] - 0.6, p_box[3], p_box[0] + 0.4, p_y + 0.4)
stack(classab, p_box[0] - 0.1, p_y, "Metal2", "Metal5")
track(miller_p.minus, p_y, p_box[0] - 0.1)
classab.box(METAL5, n_box[2] - 0.4, n_box[3], n_box[2] + 0.6, n_y + 0.4)
stack(classab, n_box[2] + 0.1, n_y, "Metal2", "Metal5")
track(miller_n.minus, n_y, n_box[2] + 0.1)

# One piece of TopMetal1 joins the top plates across the gap and runs up to the out track. It fills the gap
# from the bottom of the caps up, because a narrower strip there would leave notches under TM1.b.
middle = (p_box[2] + n_box[0]) / 2
classab.box(TOP_METAL1, p_box[2] - 0.5, p_box[1] + 0.5, n_box[0] + 0.5, out_y + 0.82)
stack(classab, middle, out_y, "Metal2", "TopMetal1")
track(out, out_y, middle)

# GATE SNUBBERS
# Each rhigh hangs below its cap, and its free end and the cap's bottom plate run down to tracks under the rings.
below = p_box[1] - 0.6 - PLATE_GAP - 0.6
snubbers = []
for cap_name, resistor_name, miller, side in (("XCGP", "XRGP", p_box, -1), ("XCGN", "XRGN", n_box, 1)):
    cap, gate = passive[cap_name], passive[resistor_name]
    centre = (miller[0] + miller[2]) / 2
    box = capacitor(classab, cap, centre - cap.width / 2, below - cap.length)
    via_y = box[1] - 2.2
    classab.box(TOP_METAL1, centre - 0.82, via_y - 0.82, centre + 0.82, box[1] + 1.0)
    stack(classab, centre, via_y, "Metal1", "TopMetal1")
    low, high = resistor(classab, gate, centre - gate.width / 2, via_y - 1.0 - gate.length)
    classab.box(METAL1, centre - 0.15, high[1], centre + 0.15, via_y)
    snubbers.append((cap, gate, box, low, side))

band = min(bottom, min(low[1] for *_, low, _ in snubbers) - 0.5) - 1.0
for index, (cap, gate, box, low, side) in enumerate(snubbers):
    gate_y, plate_y = band - PITCH * index, band - PITCH * (index + 2)
    classab.box(METAL1, low[0] - 0.15, gate_y, low[0] + 0.15, low[1])
    classab.via(low[0], gate_y)
    track(gate.plus, gate_y, low[0])

    edge = box[0] - 0.6 if side < 0 else box[2] + 0.6
    classab.box(METAL5, edge, plate_y - 0.4, edge - side * 1.0, box[1])
    stack(classab, edge - side * 0.5, plate_y, "Metal2", "Metal5")
    track(cap.minus, plate_y, edge - side * 0.5)

classab.finish(os.path.join(ROOT, "build/gds/aru_classab.gds"), right=lambda net: net in classab.ports)
