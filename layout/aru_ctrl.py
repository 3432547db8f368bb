import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from cell import WELL_MARGIN, Cell, capacitor_row, islands, read_passives, unit  # noqa: E402

GROUP_GAP = 3.0      # between n-wells of different nets, for NBL.c
CAP_GAP = 2.0        # core-level rings to the cmim's tracks

spice = os.path.join(ROOT, "spice/aru_ctrl.spice")
ctrl = Cell("aru_ctrl", spice)
device = ctrl.devices
element = read_passives(spice)
CHANNELS = ("PD", "LP", "G0", "G1")


def units(*names):
    return [unit(device[name], device[name].fingers) for name in names]


def shifter(model):
    """Every device of the four shifters with the given model, channel by channel."""
    return units(*(name for channel in CHANNELS for name in device
                   if name.startswith(f"X{channel}") and device[name].model == model))


# LATCH AND OUTPUT PMOS, DETECTOR PULL-UP AND SCHMITT PMOS
latch = shifter("sg13_hv_pmos")
detector = units("XDP", "XSP1", "XSP2", "XSP3", "XFP")
outer = ctrl.group(0, latch, detector, "ntap", "vdd",
                   upper_gates=[f"{channel.lower()}{side}" for channel in CHANNELS for side in "hl"] + ["force", "ready"],
                   lower_gates=["sense", "vdd", "ready"])

# PULL-DOWNS, FORCE AND OUTPUT NMOS, DETECTOR STACK AND SCHMITT NMOS
pull_downs = shifter("sg13_hv_nmos")
detector = units("XDN1", "XDN2", "XDN3", "XSN1", "XSN2", "XSN3", "XFN")
outer = ctrl.group(outer[1] - WELL_MARGIN - GROUP_GAP, pull_downs, detector, "ptap", "vss",
                   upper_gates=[f"{channel.lower()}{suffix}" for channel in CHANNELS for suffix in ("c", "cb", "l")]
                   + ["force", "ready"],
                   lower_gates=["sense", "vddd", "ready"])

# CORE-LEVEL INVERTERS
# Thin-oxide devices, so these rings stay clear of the ThickGateOx that finish() draws over the rest.
parts = [(units(*(f"X{channel}IN" for channel in CHANNELS)), "ptap", "vss"),
         (units(*(f"X{channel}IP" for channel in CHANNELS)), "ntap", "vddd")]
thin = islands(ctrl, outer[1] - WELL_MARGIN - GROUP_GAP, parts, [f"{channel.lower()}c" for channel in CHANNELS],
               WELL_MARGIN + GROUP_GAP)

# SENSE CAP
cap = element["XDC"]
bottom = min(ring[1] for ring in thin)
capacitor_row(ctrl, -cap.width / 2 - 0.6, bottom - CAP_GAP - cap.length - 1.2, [cap])

ctrl.finish(os.path.join(ROOT, "build/gds/aru_ctrl.gds"), thin=thin,
            right=lambda net: net in ("pd", "lp", "g0", "g1", "vdd", "vss", "vddd", "sense"))
