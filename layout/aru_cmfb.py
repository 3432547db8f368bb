import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from cell import (PITCH, WELL_MARGIN, Cell, Track, capacitor_row, read_passives, resistor_row,  # noqa: E402
                  single, unit)

GROUP_GAP = 3.0      # between n-wells of different nets, for NBL.c
TIE_GAP = 1.0        # between the vss rings

spice = os.path.join(ROOT, "spice/aru_cmfb.spice")
cmfb = Cell("aru_cmfb", spice)
device = cmfb.devices
passive = read_passives(spice)

# TAIL
outer = single(cmfb, 0, [unit(device["XMET"], device["XMET"].fingers)], "ntap", "vdd", gates=["vbp"])

# ERROR PAIR
# Each half has its bulk on its own source, so the pair is a column of three wells in ABBA order.
upper = [unit(device["XMES"], device["XMES"].fingers // 2)]
middle = [unit(device["XMER"], device["XMER"].fingers)]
lower = [unit(device["XMES"], device["XMES"].fingers // 2, flipped=True)]
for units, net, gate in ((upper, "es", "sense"), (middle, "er", "vref"), (lower, "es", "sense")):
    outer = single(cmfb, outer[1] - 2 * WELL_MARGIN - GROUP_GAP, units, "ntap", net, gates=[gate])

# DEGENERATION
outer = resistor_row(cmfb, outer[1] - WELL_MARGIN - GROUP_GAP, {"S": passive["XRDS"], "R": passive["XRDR"]},
                     "SRRS", "ptap", "vss")

# SENSE RESISTORS AND BYPASS CAPS
outer = resistor_row(cmfb, outer[1] - TIE_GAP, {"P": passive["XRSP"], "M": passive["XRSM"]},
                     "PMMPPMMPPMMP", "ptap", "vss")
outer = capacitor_row(cmfb, outer[1] - TIE_GAP, [passive["XCBP"], passive["XCBM"]])

# vbn is a port of the cell that no device uses.
cmfb.tracks.append(Track("vbn", outer[1] - PITCH, [outer[2]]))

# CMC MIRROR AND POWER-DOWN
cascodes = [unit(device[name], device[name].fingers) for name in ("XMCDC", "XMCRC")] + [unit(device["XMQ"])]
diodes = [unit(device[name], device[name].fingers) for name in ("XMCD", "XMCR")]
cmfb.group(outer[1] - 2 * PITCH, cascodes, diodes, "ptap", "vss",
           upper_gates=["vcn", "pd"], lower_gates=["cmc", "dr"])

cmfb.finish(os.path.join(ROOT, "build/gds/aru_cmfb.gds"),
            right=lambda net: net in ("er", "dr", "crd", "voutm", "vref", "vcn", "pd", "vbn"))
