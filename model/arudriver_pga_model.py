#!/usr/bin/env python3
"""Writes model/arudriver_pga_model.spice: the amplifier's Verilog-A model inside the gain network as plain elements."""

import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PGA_NETLIST = ROOT / "spice" / "arudriver_pga.spice"

# The strings' units and taps come from the script that writes aru_gain, so both views hold the same network.
_spec = importlib.util.spec_from_file_location("aru_gain", ROOT / "spice" / "aru_gain.py")
aru_gain = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(aru_gain)

# The fitted card's name, as the model bench writes it
CARD = "arudriver_fit"

# Values at tt as the model bench gives them (signoff sim signoff/arudriver.toml model --corner tt): the network
# record and the wire capacitance of aru_gain's extraction.
# The bench passes each corner's own.
DEFAULTS = {"runit": 974.1, "cunit": 25.57e-15, "clead": 704.2e-15, "rtap": 1827, "csum": 52.66e-15}
VDDD_ON = 0.6
PIN_WIDTH = 0.01

# The macro's wire loads sit on the amplifier outputs, which arudriver_pga joins to the strings' ends.
WIRE_NODES = {"endp": "voutp", "endm": "voutm"}
WIRE_LOAD = re.compile(r"^(Cw_\w+) (\w+) vss ([0-9.]+f)$")

HEAD = """\
* Written by model/arudriver_pga_model.py from the units and taps of spice/aru_gain.py and the wire loads of
* spice/arudriver_pga.spice. Edit the script and run it again, not this file.
.subckt arudriver_pga_model ainp ainm voutp voutm vref vdd vss pd lp g0 g1 vddd
+ {parameters}

NAMP vinp vinm voutp voutm vref vdd vss pdh lph {card}

* CONTROL AT THE CORE SUPPLY
* Each pin switches at vddd/2. Below vddd_on the macro is held in its safe state (pd = 1, lp = 0, gain 1).
Bpresent present vss V = 0.5 * (1 + tanh((V(vddd, vss) - {{vddd_on}}) / {{pin_width}}))
Bpd pdbit vss V = 0.5 * (1 + tanh((V(pd, vss) - V(vddd, vss) / 2) / {{pin_width}}))
Blp lpbit vss V = 0.5 * (1 + tanh((V(lp, vss) - V(vddd, vss) / 2) / {{pin_width}}))
Bg0 g0bit vss V = V(present, vss) * 0.5 * (1 + tanh((V(g0, vss) - V(vddd, vss) / 2) / {{pin_width}}))
Bg1 g1bit vss V = V(present, vss) * 0.5 * (1 + tanh((V(g1, vss) - V(vddd, vss) / 2) / {{pin_width}}))
Bpdh pdh vss V = V(vdd, vss) * (1 - V(present, vss) * (1 - V(pdbit, vss)))
Blph lph vss V = V(vdd, vss) * V(present, vss) * V(lpbit, vss)

* TAP SELECT
{selects}
"""

GATES = """
* TAP GATES
* A conductance of rtap while selected, the parallel gates' on-resistance at the summing node's 1.5 V.
* An off gate passes 1 pS, so that a summing node never floats while the operating point is sought.
"""

LEAD = """
* PHASE-LEAD CAPS
Cleadp vinp voutm {clead}
Cleadm vinm voutp {clead}

* SUMMING NODES
* The tap gates' capacitance and the drawing's wires at each amplifier input
Csump vinp vss {csum}
Csumm vinm vss {csum}
"""

# Enable of each gain: the select bits that must be high (1) or low (0)
CODES = {1: (0, 0), 2: (0, 1), 4: (1, 0), 8: (1, 1)}


def select_line(gain):
    high1, high0 = CODES[gain]
    terms = ["V(g1bit, vss)" if high1 else "(1 - V(g1bit, vss))",
             "V(g0bit, vss)" if high0 else "(1 - V(g0bit, vss))"]
    return f"Ben{gain} en{gain} vss V = {' * '.join(terms)}"


def string_lines(side, pin, end):
    """Each unit as its resistance with half its capacitance at each end, as the kit's rppd places it. cunit
    holds the unit's own capacitance and its share of the drawing's wires."""
    nodes = [pin] + [f"{side}{index}" for index in range(1, aru_gain.UNITS)] + [end]
    lines = [f"R{side.upper()}{index + 1} {nodes[index]} {nodes[index + 1]} {{runit}}" for index in range(aru_gain.UNITS)]
    lines += [f"C{side.upper()}0 {pin} vss {{cunit / 2}}"]
    lines += [f"C{side.upper()}{index} {nodes[index]} vss {{cunit}}" for index in range(1, aru_gain.UNITS)]
    lines += [f"C{side.upper()}{aru_gain.UNITS} {end} vss {{cunit / 2}}"]
    return lines


def gate_lines(side, amplifier_input):
    return [f"BT{side.upper()}{gain} {aru_gain.tap_node(side, units)} {amplifier_input} "
            f"I = V({aru_gain.tap_node(side, units)}, {amplifier_input}) * (V(en{gain}, vss) / {{rtap}} + 1e-12)"
            for gain, units in aru_gain.TAPS.items()]


# The control nets' loads are left out, because the model's control is behavioural.
SIGNAL_NODES = {"ainp", "ainm", "voutp", "voutm", "vinp", "vinm", "vref"}


def wire_lines(text):
    """The macro's Cw lines on its signal nets, with the strings' ends on the outputs. A line that reads otherwise
    stops the script."""
    lines = []
    for line in text.splitlines():
        if not line.startswith("Cw_"):
            continue
        match = WIRE_LOAD.match(line.strip())
        if not match:
            raise ValueError(f"{PGA_NETLIST.name}: cannot read {line.strip()!r}")
        name, node, value = match.groups()
        node = WIRE_NODES.get(node, node)
        if float(value[:-1]) > 0 and node in SIGNAL_NODES:
            lines.append(f"{name} {node} vss {value}")
    if not lines:
        raise ValueError(f"{PGA_NETLIST.name}: no wire loads")
    return lines


def netlist(pga_text):
    parameters = " ".join(f"{name}={value:g}" for name, value in DEFAULTS.items())
    parameters += f" vddd_on={VDDD_ON:g} pin_width={PIN_WIDTH:g}"
    text = HEAD.format(parameters=parameters, card=CARD, selects="\n".join(select_line(gain) for gain in CODES))
    for side, pin, end, _ in aru_gain.SIDES:
        text += f"\n* STRING {side.upper()}, {pin} TO {end}\n"
        text += "\n".join(string_lines(side, pin, end)) + "\n"
    text += GATES
    for side, _, _, amplifier_input in aru_gain.SIDES:
        text += "\n".join(gate_lines(side, amplifier_input)) + "\n"
    text += LEAD
    text += "\n* WIRE LOADS\n" + "\n".join(wire_lines(pga_text)) + "\n"
    return text + ".ends\n"


def main():
    return aru_gain.write_or_check(netlist(PGA_NETLIST.read_text()), "model/arudriver_pga_model.py",
                                   Path(__file__).with_suffix(".spice"))


if __name__ == "__main__":
    sys.exit(main())
