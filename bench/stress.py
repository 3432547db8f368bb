#!/usr/bin/env python3
"""Peak terminal voltages of every MOS device of arudriver over the transient benches."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "arudriver.limits.toml"
CELLS = ["aru_bias", "aru_fold", "aru_classab", "aru_cmfb", "arudriver"]
MOS_TYPES = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
RATED_VGS = 3.3
RATED_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
GROUND = {"0", "gnd"}
QUANTITIES = ["vgs", "vds", "vgd"]
LP_TOLERANCE = 0.05                                   # V, lp node against lp times VDD at the end of a run
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class StressError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise StressError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(path, start=0):
    lines = []
    for raw in path.read_text().splitlines()[start:]:
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


# NETLIST

def instance(tokens):
    nodes = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
    if len(nodes) < 2:
        raise StressError(f"instance {tokens[0]} has no nodes")
    return {"name": tokens[0].lower(), "nodes": [node.lower() for node in nodes[:-1]],
            "cell": nodes[-1].lower(), "params": params}


def read_cells(paths):
    cells = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            tokens = line.replace(" = ", "=").split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                current = {"ports": [port.lower() for port in tokens[2:] if "=" not in port], "instances": []}
                cells[tokens[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x") and current is not None:
                current["instances"].append(instance(tokens))
    return cells


def flatten(cells, item, parent, parent_net, devices):
    path = f"{parent}.{item['name']}" if parent else item["name"]
    nodes = [parent_net(node) for node in item["nodes"]]
    if item["cell"] in MOS_TYPES:
        if len(nodes) != 4:
            raise StressError(f"{path}: {len(nodes)} terminals, expected d g s b")
        devices.append({"path": path, "model": item["cell"], "drain": nodes[0], "gate": nodes[1], "source": nodes[2],
                        "w": spice_number(item["params"].get("w", "0")),
                        "l": spice_number(item["params"].get("l", "0"))})
        return
    if item["cell"] not in cells:
        return

    ports = cells[item["cell"]]["ports"]
    if len(ports) != len(nodes):
        raise StressError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {item['cell']}")
    mapping = dict(zip(ports, nodes))

    def net(name):
        return "0" if name in GROUND else mapping.get(name, f"{path}.{name}")

    for child in cells[item["cell"]]["instances"]:
        flatten(cells, child, path, net, devices)


def bench_devices(cells, deck_lines):
    devices = []
    for line in deck_lines:
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            flatten(cells, instance(tokens), "", lambda name: "0" if name in GROUND else name, devices)
    if not devices:
        raise StressError("no sg13_hv MOS device under the bench's instances")
    return devices


# PARAMETERS

def assignments(text, origin):
    masked = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: "#" * len(match.group()), text)
    starts = list(re.finditer(r"([a-z_]\w*)\s*=(?!=)\s*", masked, re.IGNORECASE))
    if not starts or masked[:starts[0].start()].strip():
        raise StressError(f"{origin}: no name = value in {text!r}")
    values = {}
    for match, following in zip(starts, starts[1:] + [None]):
        value = text[match.end():following.start() if following else len(text)].strip()
        if not value:
            raise StressError(f"{origin}: {match.group(1)} without a value in {text!r}")
        values[match.group(1).lower()] = value
    return values


def evaluate(text, params, seen=()):
    expression = text.strip()
    if len(expression) >= 2 and (expression[0], expression[-1]) in (("{", "}"), ("'", "'")):
        expression = expression[1:-1]
    tokens = re.findall(r"\s*((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*|[a-z_]\w*|\S)", expression, re.IGNORECASE)
    if not tokens:
        raise StressError(f"empty expression {text!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ""

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() else ""
        if token == "(":
            value = total()
            closing = take() if peek() else ""
            if closing != ")":
                raise StressError(f"unbalanced parentheses in {text!r}")
            return value
        if re.fullmatch(r"(?:\d+\.?\d*|\.\d+).*", token):
            return spice_number(token)
        if re.fullmatch(r"[a-z_]\w*", token, re.IGNORECASE):
            name = token.lower()
            if peek() == "(":
                raise StressError(f"function {name} in {text!r} is not evaluated")
            if name not in params:
                raise StressError(f"unknown parameter {name} in {text!r}")
            if name in seen:
                raise StressError(f"parameter {name} refers to itself")
            return evaluate(params[name], params, (*seen, name))
        raise StressError(f"cannot evaluate {text!r} at {token or 'its end'!r}")

    def unary():
        if peek() in ("-", "+"):
            return -unary() if take() == "-" else unary()
        return primary()

    def product():
        value = unary()
        while peek() in ("*", "/"):
            if take() == "*":
                value *= unary()
            else:
                divisor = unary()
                if divisor == 0:
                    raise StressError(f"division by zero in {text!r}")
                value /= divisor
        return value

    def total():
        value = product()
        while peek() in ("+", "-"):
            value = value + product() if take() == "+" else value - product()
        return value

    value = total()
    if position != len(tokens):
        raise StressError(f"cannot evaluate {text!r} at {tokens[position]!r}")
    return value


def fields(line):
    return re.findall(r"\{[^}]*\}|'[^']*'|\S+", line)


def param_line(line, origin):
    words = line.split(None, 1)
    return assignments(words[1] if len(words) > 1 else "", origin)


def declares_lp(deck_path):
    return any(line.split()[0].lower() == ".param" and "lp" in param_line(line, deck_path)
               for line in logical_lines(deck_path, start=1))


# DECK

def corner_header(corner):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        ".option method=gear reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]


def top_level(deck_path, header, lp):
    params = {}
    analyses = []
    in_control = False
    in_subckt = False
    for line in header + logical_lines(deck_path, start=1):
        keyword = line.split()[0].lower()
        if keyword in (".control", ".endc"):
            in_control = keyword == ".control"
        elif keyword in (".subckt", ".ends"):
            in_subckt = keyword == ".subckt"
        elif in_control or in_subckt:
            continue
        elif keyword == ".param":
            params.update(param_line(line, deck_path))
        elif keyword == ".tran":
            analyses.append(line.strip())
        elif keyword in (".ac", ".dc", ".op", ".noise", ".tf", ".pz", ".sens", ".disto"):
            raise StressError(f"{deck_path}: top-level {keyword} beside the transient runs")

    if lp is not None:
        if "lp" not in params:
            raise StressError(f"{deck_path}: no .param lp to restate")
        params["lp"] = str(lp)
    if len(analyses) > 1:
        raise StressError(f"{deck_path}: {len(analyses)} top-level .tran lines")
    return params, analyses[0] if analyses else None


def stop_time(command, params, origin):
    words = fields(command)
    if len(words) < 3:
        raise StressError(f"{origin}: tran without a stop time: {command}")
    try:
        stop = evaluate(words[2], params)
    except StressError as error:
        raise StressError(f"{origin}: stop time of {command}: {error}") from None
    if stop <= 0:
        raise StressError(f"{origin}: stop time {stop:g} s in {command}")
    return stop


def build_deck(deck_path, corner, lp=None):
    lines = deck_path.read_text().splitlines()
    if not lines:
        raise StressError(f"{deck_path}: empty")
    header = corner_header(corner)
    params, tran = top_level(deck_path, header, lp)
    output = [lines[0]] + header
    output += [f".include {ROOT / 'spice' / cell}.spice" for cell in CELLS]

    runs = []
    altered = {}
    label = ""
    in_control = False
    ended = False
    for line in lines[1:]:
        stripped = line.strip()
        keyword = stripped.split()[0].lower() if stripped else ""
        if not in_control:
            if re.match(r"""\.include\s+["']?spice/""", stripped, re.IGNORECASE):
                continue
            include = re.match(r"""\.include\s+["']?([^"'\s]+)""", stripped, re.IGNORECASE)
            if include and not Path(include.group(1)).is_absolute():
                line = f".include {ROOT / include.group(1)}"
            # The restated lp goes after every .param of the deck, because the last .param wins.
            if keyword == ".end" and lp is not None:
                output.append(f".param lp={lp}")
                ended = True
            output.append(line)
            if keyword == ".control":
                in_control = True
                output += ["set num_threads=1", "set filetype=binary"]
            continue

        analysis = None
        if keyword == ".endc":
            in_control = False
            output.append(line)
        elif keyword == "save":
            output.append("save all")
        elif keyword == "wrdata" or (keyword == "set" and "num_threads" in stripped):
            continue
        elif keyword in ("repeat", "while", "dowhile", "foreach", "goto"):
            raise StressError(f"{deck_path}: {keyword} in the control block, the runs cannot be counted")
        elif keyword == "alterparam":
            words = stripped.replace("=", " = ").split()
            if len(words) != 4 or words[2] != "=":
                raise StressError(f"{deck_path}: unread alterparam: {stripped}")
            altered[words[1].lower()] = words[3]
            output.append(line)
        elif keyword == "reset":
            params.update(altered)
            altered = {}
            output.append(line)
        elif keyword == "tran":
            try:
                stop = spice_number(stripped.split()[2])
            except (IndexError, StressError):
                raise StressError(f"{deck_path}: tran without a numeric stop time: {stripped}") from None
            analysis = {"command": stripped, "stop": stop}
        elif keyword == "run":
            if tran is None:
                raise StressError(f"{deck_path}: run with no top-level .tran")
            analysis = {"command": tran, "stop": stop_time(tran, params, deck_path)}
        else:
            text = stripped.lstrip("* ").strip()
            if stripped.startswith("*") and text == text.upper() and re.search("[A-Z]", text):
                label = text
            output.append(line)

        if analysis:
            runs.append({"label": label, **analysis})
            output += [line, f"write run{len(runs)}.raw", f"echo stress_plot {len(runs)} $curplot"]
            label = ""

    if in_control:
        raise StressError(f"{deck_path}: .control without .endc")
    if not runs:
        raise StressError(f"{deck_path}: no tran or run in the control block")
    if tran is not None and not any(run["command"] == tran for run in runs):
        raise StressError(f"{deck_path}: top-level .tran that no run starts")
    if lp is not None and not ended:
        raise StressError(f"{deck_path}: no .end to restate lp before")
    return output, runs


# RAW FILES

def read_raw(path):
    if not path.is_file():
        raise StressError(f"{path}: not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header without variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise StressError(f"{path}: complex data")
    if len(names) != count or names[0] != "time":
        raise StressError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != points * count * 8:
        raise StressError(f"{path}: {len(body)} data bytes, expected {points * count * 8}")

    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if points < 2 or not np.isfinite(values).all():
        raise StressError(f"{path}: {points} points or non-finite values")
    voltages = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            voltages[match.group(1)] = values[:, column]
        elif column > 0 and "#" not in name and not name.startswith("i("):
            voltages[name] = values[:, column]
    return values[:, 0], voltages


def run_peaks(devices, time_points, voltages, origin):
    ground = np.zeros_like(time_points)

    def node(name):
        if name == "0":
            return ground
        if name not in voltages:
            raise StressError(f"{origin}: node {name} not in the raw file")
        return voltages[name]

    peaks = {}
    for device in devices:
        drain, gate, source = (node(device[terminal]) for terminal in ("drain", "gate", "source"))
        peaks[device["path"]] = {}
        for quantity, difference in zip(QUANTITIES, (gate - source, drain - source, gate - drain)):
            index = int(np.argmax(np.abs(difference)))
            peaks[device["path"]][quantity] = (abs(float(difference[index])), float(time_points[index]))
    return peaks


# SIMULATION

def check_plots(log_text, count, origin):
    # A failed tran leaves the previous plot current, and the next write copies it. Two runs of the same
    # length would pass the end-time check, so every run must also leave a plot of its own.
    plots = re.findall(r"^stress_plot (\d+) (\S+)\s*$", log_text, re.MULTILINE)
    if [int(number) for number, _ in plots] != list(range(1, count + 1)):
        raise StressError(f"{origin}: {len(plots)} of {count} runs reported their plot")
    if len({plot for _, plot in plots}) != count:
        raise StressError(f"{origin}: runs share a plot ({', '.join(plot for _, plot in plots)}), so one of them failed")


def check_lp(voltages, lp, origin):
    if "lp" not in voltages or "vdd" not in voltages:
        raise StressError(f"{origin}: no lp or vdd node to check lp = {lp}")
    expected = lp * voltages["vdd"][-1]
    if abs(voltages["lp"][-1] - expected) > LP_TOLERANCE:
        raise StressError(f"{origin}: lp ends at {voltages['lp'][-1]:.3f} V, lp = {lp} asks for {expected:.3f} V")


def simulate(case, corner, devices, work):
    folder = work / case["name"] / corner["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)

    deck, runs = build_deck(ROOT / "bench" / f"{case['bench']}.sp", corner, case["lp"])
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    where = f"{case['name']} at {corner['name']}"
    if result.returncode != 0:
        raise StressError(f"{where}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")

    log_text = (folder / "run.log").read_text(errors="replace")
    for line in log_text.splitlines():
        if re.search(r"\berror\b|timestep too small|aborted", line, re.IGNORECASE):
            raise StressError(f"{where}: {line.strip()} (see {folder / 'run.log'})")

    check_plots(log_text, len(runs), f"{where} ({folder / 'run.log'})")

    peaks = []
    for number, run in enumerate(runs, 1):
        raw = folder / f"run{number}.raw"
        time_points, voltages = read_raw(raw)
        if abs(time_points[-1] - run["stop"]) > 1e-6 * run["stop"]:
            raise StressError(f"{raw}: ends at {time_points[-1]:.6g} s, tran asks for {run['stop']:.6g} s")
        if case["lp"] is not None:
            check_lp(voltages, case["lp"], raw)
        peaks.append(run_peaks(devices, time_points, voltages, raw))
    return runs, peaks


# REPORT

def flag(device, peak):
    if max(peak["vgs"][0], peak["vgd"][0]) <= RATED_VGS:
        return ""
    rated = RATED_LENGTH[device["model"]]
    if device["l"] >= rated * (1 - 1e-9):
        return f"over {RATED_VGS} V, L rated"
    return f"over {RATED_VGS} V, L below {rated * 1e6:g} um"


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def listing(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def sources(cases):
    swept = list(dict.fromkeys(case["bench"] for case in cases if case["lp"] is not None))
    values = sorted({case["lp"] for case in cases if case["lp"] is not None})
    own = [case["bench"] for case in cases if case["lp"] is None]
    parts = []
    if swept:
        parts.append(f"the {listing(swept)} bench{'es' if len(swept) > 1 else ''} at "
                     f"{' and '.join(f'lp = {value}' for value in values)}")
    if own:
        parts.append(f"the {listing(own)} bench{'es, which drive lp themselves' if len(own) > 1 else ', which drives lp itself'}")
    return " and ".join(parts)


def report(devices, results, cases, corners):
    for case in cases:
        listed = [[(run["label"], run["command"], run["stop"]) for run in results[(case["name"], corner)][0]]
                  for corner in corners]
        if any(runs != listed[0] for runs in listed[1:]):
            raise StressError(f"{case['name']}: the runs differ between corners")

    worst = {}
    for device in devices:
        worst[device["path"]] = {quantity: (-1.0, None) for quantity in QUANTITIES}
    for (name, corner), (runs, peaks) in results.items():
        for number, run_peak in enumerate(peaks, 1):
            for path, quantities in run_peak.items():
                for quantity, (value, instant) in quantities.items():
                    if value > worst[path][quantity][0]:
                        worst[path][quantity] = (value, (f"{name}/{number}", corner, instant))

    def where(entry):
        run, corner, instant = entry[1]
        return f"{run} {corner} {instant * 1e6:.4g}us"

    run_rows = [["run", "lp", "stop", "label", "analysis"]]
    for case in cases:
        for number, run in enumerate(results[(case["name"], corners[0])][0], 1):
            run_rows.append([f"{case['name']}/{number}", "deck" if case["lp"] is None else str(case["lp"]),
                             f"{run['stop'] * 1e6:g} us", run["label"] or "-", run["command"]])

    ordered = sorted(devices, key=lambda device: -worst[device["path"]]["vgs"][0])
    peak_rows = [["device", "type", "W um", "L um", "|VGS| V", "at", "|VDS| V", "at", "|VGD| V", "at", "flag"]]
    for device in ordered:
        peak = worst[device["path"]]
        row = [device["path"], MOS_TYPES[device["model"]], f"{device['w'] * 1e6:g}", f"{device['l'] * 1e6:g}"]
        for quantity in QUANTITIES:
            row += [f"{peak[quantity][0]:.3f}", where(peak[quantity])]
        row.append(flag(device, peak) or "-")
        peak_rows.append(row)

    lines = [f"Generated by bench/stress.py from {sources(cases)}, at the {listing(corners)} corners.", "",
             "Runs (lp is the value of .param lp restated after the deck, or deck where the bench drives lp itself)", ""]
    lines += table(run_rows)
    lines += ["", f"Peak terminal voltages over all runs, time points and corners; rated |VGS| {RATED_VGS} V "
              f"for L >= 0.6 um (sg13_hv_nmos) and L >= 0.5 um (sg13_hv_pmos).", ""]
    lines += table(peak_rows)

    over = [device for device in ordered if flag(device, worst[device["path"]])]
    short = [device for device in over if "below" in flag(device, worst[device["path"]])]
    lines += ["", f"Over {RATED_VGS} V gate stress: {len(over)} of {len(devices)} devices, "
              f"{len(short)} of them with L below the rated length"]
    for device in over:
        peak = worst[device["path"]]
        lines.append(f"  {device['path']}  L {device['l'] * 1e6:g} um  "
                     f"|VGS| {peak['vgs'][0]:.3f} V  |VGD| {peak['vgd'][0]:.3f} V  {flag(device, peak)}")
    return "\n".join(lines) + "\n"


def bench_cases(benches, lp_values):
    cases = []
    for bench in benches:
        if declares_lp(ROOT / "bench" / f"{bench}.sp"):
            cases += [{"name": f"{bench}.lp{value}", "bench": bench, "lp": value} for value in lp_values]
        else:
            cases.append({"name": bench, "bench": bench, "lp": None})
    return cases


def parser():
    main_parser = argparse.ArgumentParser(description=__doc__)
    main_parser.add_argument("--bench", action="append",
                             help="bench deck name in bench/, repeatable; default startup, settle, wakeup and mode")
    main_parser.add_argument("--corner", action="append",
                             help="corner of signoff/arudriver.limits.toml, repeatable; default ff_hot and fs_cold")
    main_parser.add_argument("--lp", action="append", type=int, choices=[0, 1],
                             help="lp restated after a bench's own .param lp, repeatable; default 0 and 1. "
                                  "A bench without .param lp drives lp itself and runs once")
    main_parser.add_argument("--out", default="doc/stress.txt", help="report file, relative to the repository")
    main_parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    main_parser.add_argument("--work", default="/tmp/stress_work", help="run folders, one per case and corner")
    return main_parser


def main(argv=None):
    args = parser().parse_args(argv)
    benches = args.bench or ["startup", "settle", "wakeup", "mode"]
    corner_names = args.corner or ["ff_hot", "fs_cold"]
    lp_values = sorted(set(args.lp or [0, 1]))
    started = time.monotonic()
    try:
        if "PDK_ROOT" not in os.environ:
            raise StressError("PDK_ROOT is not set")
        if args.jobs < 1:
            raise StressError("--jobs must be at least 1")
        corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
        for name in corner_names:
            if name not in corners:
                raise StressError(f"no corner {name} in {LIMITS.name}; there are {', '.join(corners)}")
        for bench in benches:
            if not (ROOT / "bench" / f"{bench}.sp").is_file():
                raise StressError(f"no deck bench/{bench}.sp")
        if len(set(benches)) != len(benches):
            raise StressError("a bench is named twice")

        cells = read_cells([ROOT / "spice" / f"{cell}.spice" for cell in CELLS])
        devices = {bench: bench_devices(cells, logical_lines(ROOT / "bench" / f"{bench}.sp", start=1)) for bench in benches}
        reference = sorted(device["path"] for device in devices[benches[0]])
        for bench in benches[1:]:
            if sorted(device["path"] for device in devices[bench]) != reference:
                raise StressError(f"bench {bench} holds other devices than bench {benches[0]}")

        cases = bench_cases(benches, lp_values)
        work = Path(args.work)
        jobs = [(case, name) for case in cases for name in corner_names]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {(case["name"], name): pool.submit(simulate, case, corners[name], devices[case["bench"]], work)
                       for case, name in jobs}
            try:
                results = {job: future.result() for job, future in futures.items()}
            except StressError:
                pool.shutdown(cancel_futures=True)
                raise

        text = report(devices[benches[0]], results, cases, corner_names)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    runs = sum(len(runs) for runs, _ in results.values())
    print(f"stress: {len(jobs)} simulations, {runs} runs, in {time.monotonic() - started:.0f} s, written to {args.out}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
