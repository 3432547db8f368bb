#!/usr/bin/env python3
"""Writes spice/aru_gain.spice: the two rppd strings typed out unit by unit around the hand-written gates and caps."""

import argparse
import sys
from pathlib import Path

UNITS = 90
TAPS = {1: 45, 2: 30, 4: 18, 8: 10}     # gain: units from the input pin
UNIT = "rppd w=7u l=26u"                # about 975 Ohm and 182 um2

# Each side runs from its input pin to the opposite output, and its taps reach the amplifier
# input on the same side: string p feeds vinp and ends on voutm.
SIDES = (("p", "ainp", "voutm", "vinp"), ("m", "ainm", "voutp", "vinm"))

HEAD = """\
* Written by spice/aru_gain.py, which types out the 180 unit lines; the gates, the phase-lead caps and the
* decoder below are hand-written in that script. Edit the script and run it again, not this file.
.subckt aru_gain ainp ainm voutp voutm vinp vinm vdd vss g0 g1
"""

GATES = """
* TAP GATES
* Each gate carries only the charge of the amplifier input, never the signal current, so its
* on-resistance stays out of the gain. The off gates see any tap voltage from 0 V to VDD: rated lengths.
"""

LEAD = """
* PHASE-LEAD CAPS
* The string's own capacitance delays the feedback through Rf enough to ring at gain 1. Each cap gives
* its summing node a direct path from the output at high frequency. It only bridges Rf, so the DC gain
* stays the strings' ratio. 10.8 by 43.2 um, about 700 fF, is the shape that fits beside the tap gates.
XCFP vinp voutm cap_cmim w=10.8u l=43.2u
XCFM vinm voutp cap_cmim w=10.8u l=43.2u
"""

DECODER = """
* DECODER
* Exactly one select line high for each code: g1 g0 = 00, 01, 10, 11 selects the gain 1, 2, 4, 8.
XI0P g0b g0 vdd vdd sg13_hv_pmos w=2u l=0.5u
XI0N g0b g0 vss vss sg13_hv_nmos w=1u l=0.6u
XI1P g1b g1 vdd vdd sg13_hv_pmos w=2u l=0.5u
XI1N g1b g1 vss vss sg13_hv_nmos w=1u l=0.6u
{nors}

* COMPLEMENTARY ENABLES
{inverters}
.ends
"""

# Select line of each gain: the NOR of these two inputs.
NOR_INPUTS = {1: ("g1", "g0"), 2: ("g1", "g0b"), 4: ("g1b", "g0"), 8: ("g1b", "g0b")}


def string_lines(side, pin, end):
    nodes = [pin] + [f"{side}{index}" for index in range(1, UNITS)] + [end]
    return [f"XR{side.upper()}{index + 1} {nodes[index]} {nodes[index + 1]} vss {UNIT}" for index in range(UNITS)]


def tap_node(side, units):
    return f"{side}{units}"


def gate_lines(side, amplifier_input):
    lines = []
    for gain, units in TAPS.items():
        tap = tap_node(side, units)
        lines.append(f"XT{side.upper()}{gain}N {tap} en{gain} {amplifier_input} vss sg13_hv_nmos w=2u l=0.6u")
        lines.append(f"XT{side.upper()}{gain}P {tap} en{gain}b {amplifier_input} vdd sg13_hv_pmos w=4u l=0.5u")
    return lines


def nor_lines(gain):
    first, second = NOR_INPUTS[gain]
    return [f"XS{gain}PA sx{gain} {first} vdd vdd sg13_hv_pmos w=4u l=0.5u",
            f"XS{gain}PB en{gain} {second} sx{gain} vdd sg13_hv_pmos w=4u l=0.5u",
            f"XS{gain}NA en{gain} {first} vss vss sg13_hv_nmos w=1u l=0.6u",
            f"XS{gain}NB en{gain} {second} vss vss sg13_hv_nmos w=1u l=0.6u"]


def inverter_lines(gain):
    return [f"XE{gain}P en{gain}b en{gain} vdd vdd sg13_hv_pmos w=2u l=0.5u",
            f"XE{gain}N en{gain}b en{gain} vss vss sg13_hv_nmos w=1u l=0.6u"]


def netlist():
    text = HEAD
    for side, pin, end, _ in SIDES:
        text += f"\n* STRING {side.upper()}, {pin} TO {end}\n"
        text += "\n".join(string_lines(side, pin, end)) + "\n"
    text += GATES
    for side, _, _, amplifier_input in SIDES:
        text += "\n".join(gate_lines(side, amplifier_input)) + "\n"
    text += LEAD
    nors = "\n".join(line for gain in TAPS for line in nor_lines(gain))
    inverters = "\n".join(line for gain in TAPS for line in inverter_lines(gain))
    return text + DECODER.format(nors=nors, inverters=inverters)


def write_or_check(text, script, default_out):
    """The command line of a netlist generator: write text to --out, or with --check only compare it."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=default_out)
    parser.add_argument("--check", action="store_true", help="exit 1 if the file differs from what the script writes")
    args = parser.parse_args()
    if args.check:
        if not args.out.is_file() or args.out.read_text() != text:
            print(f"{args.out} is not what {script} writes", file=sys.stderr)
            return 1
        return 0
    args.out.write_text(text)
    return 0


def main():
    return write_or_check(netlist(), "spice/aru_gain.py", Path(__file__).with_suffix(".spice"))


if __name__ == "__main__":
    sys.exit(main())
