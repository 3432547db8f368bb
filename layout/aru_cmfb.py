import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from cell import (PITCH, PLATE, PLATE_GAP, PLATE_TRACKS, WELL_MARGIN, Cell, Track, capacitor_row,  # noqa: E402
                  islands, read_passives, resistor_row, unit)

GROUP_GAP = 3.0      # between n-wells of different nets, for NBL.c
BAND_GAP = 2.0       # sense resistors to bypass caps

spice = os.path.join(ROOT, "spice/aru_cmfb.spice")
cmfb = Cell("aru_cmfb", spice)
device = cmfb.devices
element = read_passives(spice)

# CMC MIRROR AND POWER-DOWN
cascodes = [unit(device[name], device[name].fingers) for name in ("XMCDC", "XMCRC")] + [unit(device["XMQ"])]
diodes = [unit(device[name], device[name].fingers) for name in ("XMCD", "XMCR")]
outer = cmfb.group(0, cascodes, diodes, "ptap", "vss", upper_gates=["vcn", "pd"], lower_gates=["cmc", "dr"])

# ERROR PAIR
# Each half has its bulk on its own source, so the pair is three wells in ABBA order.
parts = [([unit(device["XMES"], device["XMES"].fingers // 2)], "ntap", "es"),
         ([unit(device["XMER"], device["XMER"].fingers)], "ntap", "er"),
         ([unit(device["XMES"], device["XMES"].fingers // 2, flipped=True)], "ntap", "es")]
rings = islands(cmfb, outer[1] - WELL_MARGIN - GROUP_GAP, parts, ["sense", "vref"], 2 * WELL_MARGIN + GROUP_GAP)
bottom = min(ring[1] for ring in rings)

# SENSE RESISTORS AND BYPASS CAPS
caps = [element["XCBP"], element["XCBM"]]
outer, tracks = resistor_row(cmfb, bottom - WELL_MARGIN - GROUP_GAP, {"P": element["XRSP"], "M": element["XRSM"]},
                             "PMMPPMMPPMMP", "ptap", "vss", left=BAND_GAP / 2)
width = sum(one.width + 2 * PLATE for one in caps) + PLATE_GAP * (len(caps) - 1)
plates = max(tracks[net].y for net in ("voutp", "voutm", "sense")) + PLATE_TRACKS
beside = capacitor_row(cmfb, -BAND_GAP / 2 - width, plates, caps, tracks)
bottom = min(outer[1], beside[1])

# vbn is a port of the cell that no device uses.
cmfb.tracks.append(Track("vbn", bottom - PITCH, [outer[2]]))

# DEGENERATION AND TAIL
outer, _ = resistor_row(cmfb, bottom - 2 * PITCH, {"S": element["XRDS"], "R": element["XRDR"]}, "SRRS", "ptap", "vss")
islands(cmfb, outer[1] - WELL_MARGIN - GROUP_GAP, [([unit(device["XMET"], device["XMET"].fingers)], "ntap", "vdd")],
        ["vbp"], 0)

cmfb.finish(os.path.join(ROOT, "build/gds/aru_cmfb.gds"),
            right=lambda net: net in ("er", "dr", "crd", "voutm", "vref", "vcn", "pd", "vbn"))
