#!/usr/bin/env python3
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = "arudriver_cmsplit"
SUPPLIES = {"vdd", "vss"}
HEADING = "* TOP-LEVEL WIRE LOADS"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class WireLoadError(Exception):
    pass


def farads(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)f?", text.lower())
    if not match:
        raise WireLoadError(f"{where}: '{text}' is not a capacitance")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def subcircuits(path):
    """{name: (ports, [element words])} of a SPICE file, continuation lines joined."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise WireLoadError(f"{path}: missing or empty")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = found[words[1].lower()] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    if not found:
        raise WireLoadError(f"{path}: no .subckt")
    return found


def net_totals(path, name):
    """Ports and the total capacitance on each net of the extracted subcircuit name, coupling counted on both nets."""
    found = subcircuits(path)
    if name not in found:
        raise WireLoadError(f"{path}: no .subckt {name}")
    ports, elements = found[name]
    totals = defaultdict(float)
    for words in elements:
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise WireLoadError(f"{path}: capacitor line '{' '.join(words)}' is short")
        value = farads(words[3], path)
        for net in {words[1], words[2]}:
            totals[net] += value
    if not totals:
        raise WireLoadError(f"{path}: {name} holds no capacitance")
    return ports, totals


def wire_loads(netlist, extracted, top="arudriver", split=CORE):
    """{net of the split cell: farads} of the top-level wiring: the flat extraction's capacitance on each net
    between the cells, less the extractions of the cells placed in it on the ports that the net joins."""
    found = subcircuits(netlist)
    if top not in found or split not in found:
        raise WireLoadError(f"{netlist}: {top} or {split} is missing")
    top_ports, top_elements = found[top]
    core_ports, core_elements = found[split]
    core = next((words for words in top_elements if words[-1].lower() == split), None)
    if core is None:
        raise WireLoadError(f"{netlist}: {top} has no {split}")
    outer = dict(zip(core_ports, core[1:-1]))
    flat = lambda net: outer.get(net) or f"{core[0].lower()}_{net}"

    _, top_totals = net_totals(Path(extracted) / f"{top}.spice", top)
    leaves = {}
    for words in core_elements:
        if words[0][0].lower() != "x":
            continue
        model = words[-1].lower()
        if model not in leaves:
            leaves[model] = net_totals(Path(extracted) / f"{model}.spice", model)
        ports, totals = leaves[model]
        if len(ports) != len(words) - 2:
            raise WireLoadError(f"{words[0]} has {len(words) - 2} nets and {model} {len(ports)} ports")
        for net, port in zip(words[1:-1], ports):
            top_totals.setdefault(flat(net), 0.0)
            top_totals[flat(net)] -= totals.get(port, 0.0)

    # Nets that the top level joins, such as the two CM control halves, share the load equally.
    sharing = defaultdict(list)
    for net in dict.fromkeys(word for words in core_elements if words[0][0].lower() == "x" for word in words[1:-1]):
        if net not in SUPPLIES:
            sharing[flat(net)].append(net)
    loads = {}
    for outside, nets in sharing.items():
        if outside not in top_totals:
            raise WireLoadError(f"the top extraction has no net {outside}")
        for net in nets:
            loads[net] = top_totals[outside] / len(nets)
    negative = {net: value for net, value in loads.items() if value < 0}
    if negative:
        raise WireLoadError("the top extraction holds less than its leaves on " +
                            ", ".join(f"{net} ({value * 1e15:.2f} fF)" for net, value in negative.items()))
    return loads


def write(netlist, loads, top="arudriver"):
    text = Path(netlist).read_text()
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == HEADING)
    except StopIteration:
        raise WireLoadError(f"{netlist}: no '{HEADING}' section") from None
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise WireLoadError(f"{netlist}: the wire loads end in no .ends")
    block = [HEADING, f"* Written by layout/wire_loads.py from the flat extraction of {top}, less those of the cells placed in it."]
    block += [f"Cw_{net} {net} vss {value * 1e15:.1f}f" for net, value in sorted(loads.items())]
    Path(netlist).write_text("\n".join(lines[:start] + block + lines[end:]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--top", default="arudriver")
    parser.add_argument("--split", default=CORE, help="the cell under the top that places the others")
    parser.add_argument("--netlist", help="default spice/TOP.spice")
    parser.add_argument("--extracted", default=ROOT / "build/extracted")
    args = parser.parse_args(argv)
    netlist = args.netlist or ROOT / f"spice/{args.top}.spice"
    try:
        loads = wire_loads(netlist, args.extracted, args.top.lower(), args.split.lower())
        write(netlist, loads, args.top)
    except WireLoadError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    for net, value in sorted(loads.items()):
        print(f"{net} = {value * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
