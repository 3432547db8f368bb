import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from cell import WELL_MARGIN, Cell, unit  # noqa: E402

GROUP_GAP = 3.0      # between n-wells of different nets, for NBL.c

fold = Cell("aru_fold", os.path.join(ROOT, "spice/aru_fold.spice"))
device = fold.devices


def rows(names, *orders):
    """Rows of PCells in the letter orders given, each device's fingers shared equally among its letters.
    The right half of each row is mirrored, and D is a one-finger dummy."""
    found = []
    for order in orders:
        row = []
        for index, letter in enumerate(order):
            one = device[names[letter]]
            count = sum(each.count(letter) for each in orders)
            if letter != "D" and one.fingers % count:
                raise ValueError(f"{one.name} has {one.fingers} fingers for {count} places")
            fingers = 1 if letter == "D" else one.fingers // count
            row.append(unit(one, fingers, flipped=index >= len(order) / 2, dummy=letter == "D"))
        found.append(row)
    return found


# TOP SOURCES, TAIL AND PMOS CASCODES
# The tail is split in two halves at the ends of the top sources' row.
[sources] = rows({"P": "XMTP", "M": "XMTM", "T": "XMT", "D": "XMTP"}, "DTPMMPPMMPTD")
cascodes = [unit(device["XMCP"], device["XMCP"].fingers), unit(device["XMCM"], device["XMCM"].fingers)]
outer = fold.group(0, sources, cascodes, "ntap", "vdd", upper_gates=["vbp"], lower_gates=["vcp"])

# INPUT PAIR
# Common centroid over two rows, in their own n-well on the tail.
upper, lower = rows({"A": "XMIP", "B": "XMIM", "D": "XMIP"}, "DABBAD", "DBAABD")
outer = fold.group(outer[1] - 2 * WELL_MARGIN - GROUP_GAP, upper, lower, "ntap", "tail",
                   upper_gates=["vinp", "vinm"], lower_gates=["vinp", "vinm"])

# NMOS CASCODES, FIXED SINKS AND CM INJECTION
cascodes = [unit(device["XMNCP"], device["XMNCP"].fingers), unit(device["XMNCM"], device["XMNCM"].fingers)]
[sinks] = rows({"S": "XMSP", "I": "XMIJP", "J": "XMIJM", "T": "XMSM", "D": "XMSP"}, "DSIJTTJISD")
fold.group(outer[1] - WELL_MARGIN - GROUP_GAP, cascodes, sinks, "ptap", "vss",
           upper_gates=["vcn"], lower_gates=["vbn", "cmc"])

fold.finish(os.path.join(ROOT, "build/gds/aru_fold.gds"), right=lambda net: net.endswith("_m") or net == "vinm")
