import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cell import WELL_MARGIN, Cell, unit  # noqa: E402

GROUP_GAP = 3.0      # n-well to n-well of another net, wide enough for NBL.c

fold = Cell("aru_fold", "spice/aru_fold.spice")
device = fold.devices


def split(name, order):
    """Single fingers of the devices named by letters in order, mirrored in the right half; D is a dummy."""
    units = []
    for index, letter in enumerate(order):
        one = device[name[letter]]
        units.append(unit(one, flipped=index >= len(order) / 2, dummy=letter == "D"))
    return units


# TOP SOURCES, TAIL AND PMOS CASCODES
tail_half = device["XMT"].fingers // 2
sources = {"P": "XMTP", "M": "XMTM", "D": "XMTP"}
upper = [*split(sources, "D"), unit(device["XMT"], tail_half), *split(sources, "PMMPPMMP"),
         unit(device["XMT"], tail_half), *split(sources, "D")]
cascodes = [unit(device["XMCP"], device["XMCP"].fingers), unit(device["XMCM"], device["XMCM"].fingers)]
outer = fold.group(0, upper, cascodes, "ntap", "vdd", upper_gates=["vbp"], lower_gates=["vcp"])

# INPUT PAIR
# Two rows in common centroid, in their own n-well on the tail.
pair = {"A": "XMIP", "B": "XMIM", "D": "XMIP"}
outer = fold.group(outer[1] - 2 * WELL_MARGIN - GROUP_GAP, split(pair, "DABBAD"), split(pair, "DBAABD"), "ntap", "tail",
                   upper_gates=["vinp", "vinm"], lower_gates=["vinp", "vinm"])

# NMOS CASCODES, FIXED SINKS AND CM INJECTION
cascodes = [unit(device["XMNCP"], device["XMNCP"].fingers), unit(device["XMNCM"], device["XMNCM"].fingers)]
sinks = {"S": "XMSP", "I": "XMIJP", "J": "XMIJM", "T": "XMSM", "D": "XMSP"}
fold.group(outer[1] - WELL_MARGIN - GROUP_GAP, cascodes, split(sinks, "DSIJTTJISD"), "ptap", "vss",
           upper_gates=["vcn"], lower_gates=["vbn", "cmc"])

fold.finish("build/gds/aru_fold.gds", right=lambda net: net.endswith("_m") or net == "vinm")
