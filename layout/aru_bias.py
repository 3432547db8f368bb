import os
import sys
from dataclasses import replace

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from cell import WELL_GAP, WELL_MARGIN, Cell, capacitor_row, read_passives, resistor_row, unit, wells  # noqa: E402

SPICE = os.path.join(ROOT, "spice/aru_bias.spice")
ROW_GAP = 3.0        # NMOS ring to resistor ring
CAP_GAP = 2.0        # resistor ring to the cmim

bias = Cell("aru_bias", SPICE)
device = bias.devices
element = read_passives(SPICE)


def row(names, order):
    """Units in the letter order given, each device's fingers shared equally among its letters.
    The right half of the row is mirrored, and D is a one-finger dummy."""
    found = []
    for index, letter in enumerate(order):
        one = device[names[letter]]
        count = order.count(letter)
        if letter != "D" and one.fingers % count:
            raise ValueError(f"{one.name} has {one.fingers} fingers for {count} places")
        fingers = 1 if letter == "D" else one.fingers // count
        found.append(unit(one, fingers, flipped=index >= len(order) / 2, dummy=letter == "D"))
    return found


# MP1 AND MP2
# MP2 has its body on rs, so its two halves sit in wells of their own either side of MP1's.
matched = row({"A": "XMP2", "B": "XMP1", "D": "XMP2"}, "DAAAADDBBDDAAAAD")
rings = wells(bias, 0, [(matched[:6], "ntap", "rs"), (matched[6:10], "ntap", "vdd"), (matched[10:], "ntap", "rs")],
              gates=["pg"])

# BIAS LEGS, START-UP, LOW-POWER AND POWER-DOWN PMOS
# MS3 is one 80 um device because LVS does not merge MOS segments in series.
legs = [unit(device[name], device[name].fingers)
        for name in ("XMP5", "XMP4", "XMP3", "XMSE", "XMQG", "XMQP", "XMQC", "XMDP", "XMSW", "XMLP", "XMLD", "XMLC")]
outer = bias.group(rings[0][1] - 2 * WELL_MARGIN - WELL_GAP, legs, [unit(device["XMS3"])], "ntap", "vdd",
                   upper_gates=["vbp", "vcp", "pdb", "pd", "lpg", "lp", "lpb"], lower_gates=["vss"])

# NMOS MIRROR, START-UP, LOW-POWER AND POWER-DOWN NMOS
mirror = row({"A": "XMN1", "B": "XMN2", "C": "XMN5", "E": "XMN3", "D": "XMN1"}, "DABCECBAD")
pull_down = replace(device["XMS2"], width=device["XMS2"].width / 2, fingers=2)   # two fingers, the mirror's height
others = [unit(pull_down, 2)] + [unit(device[name]) for name in
                                 ("XMS1", "XMN4", "XMN4L", "XMN4S", "XMDN", "XMQN", "XMQS", "XMQD", "XMLN", "XMLA", "XMLB")]
outer = bias.group(outer[1] - WELL_MARGIN - WELL_GAP, mirror, others, "ptap", "vss",
                   upper_gates=["vbn"], lower_gates=["su", "vcn", "pd", "lp", "lpb"])

# R1 AND RL
# Every segment adds two contact heads of 70 Ohm, so the drawn R1 is 1.7 % above the schematic's single body
# and the bias current about 2 % below the schematic's. RL's segments add the same share, so R1 + RL keeps its
# ratio to R1.
# R1's six segments stand at places symmetric about the middle of the row, each between two of RL's, and RL
# takes both ends. R1 and RL then share one centroid, and every R1 segment has the same neighbours.
resistors = {"R": element["XR1"], "L": element["XRL"]}
ring, _ = resistor_row(bias, outer[1] - ROW_GAP, resistors, "LRLLRLLRLLLRLLRLLRL", "ptap", "vss")

# SWITCH GATE CAP
# Its tracks run under the resistor ring, clear of the ring's own.
capacitor_row(bias, ring[2] + CAP_GAP, ring[1], [element["XCL"]])

bias.finish(os.path.join(ROOT, "build/gds/aru_bias.gds"), right=lambda net: net not in bias.ports)
