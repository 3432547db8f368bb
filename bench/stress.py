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
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class StressError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise StressError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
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


def build_deck(deck_path, corner):
    lines = deck_path.read_text().splitlines()
    if not lines:
        raise StressError(f"{deck_path}: empty")
    output = [lines[0]] + corner_header(corner)
    output += [f".include {ROOT / 'spice' / cell}.spice" for cell in CELLS]

    runs = []
    label = ""
    in_control = False
    for line in lines[1:]:
        stripped = line.strip()
        keyword = stripped.split()[0].lower() if stripped else ""
        if not in_control:
            if re.match(r"""\.include\s+["']?spice/""", stripped, re.IGNORECASE):
                continue
            include = re.match(r"""\.include\s+["']?([^"'\s]+)""", stripped, re.IGNORECASE)
            if include and not Path(include.group(1)).is_absolute():
                line = f".include {ROOT / include.group(1)}"
            output.append(line)
            if keyword == ".control":
                in_control = True
                output += ["set num_threads=1", "set filetype=binary"]
            continue

        if keyword == ".endc":
            in_control = False
            output.append(line)
        elif keyword == "save":
            output.append("save all")
        elif keyword == "wrdata" or (keyword == "set" and "num_threads" in stripped):
            continue
        elif keyword == "tran":
            fields = stripped.split()
            if len(fields) < 3:
                raise StressError(f"{deck_path}: tran without a stop time: {stripped}")
            runs.append({"label": label, "command": stripped, "stop": spice_number(fields[2])})
            output += [line, f"write run{len(runs)}.raw"]
        else:
            if stripped.startswith("*"):
                label = stripped.lstrip("* ").strip()
            output.append(line)

    if not runs:
        raise StressError(f"{deck_path}: no tran in the control block")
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

def simulate(bench, corner, devices, work):
    folder = work / bench / corner["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)

    deck, runs = build_deck(ROOT / "bench" / f"{bench}.sp", corner)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    where = f"{bench} at {corner['name']}"
    if result.returncode != 0:
        raise StressError(f"{where}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")

    # A failed tran leaves the previous plot current, so the next write would copy it; the stop time catches that.
    log_text = (folder / "run.log").read_text(errors="replace")
    for line in log_text.splitlines():
        if re.search(r"\berror\b|timestep too small|aborted", line, re.IGNORECASE):
            raise StressError(f"{where}: {line.strip()} (see {folder / 'run.log'})")

    peaks = []
    for number, run in enumerate(runs, 1):
        raw = folder / f"run{number}.raw"
        time_points, voltages = read_raw(raw)
        if abs(time_points[-1] - run["stop"]) > 1e-6 * run["stop"]:
            raise StressError(f"{raw}: ends at {time_points[-1]:.6g} s, tran asks for {run['stop']:.6g} s")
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


def report(devices, results, benches, corners):
    worst = {}
    for device in devices:
        worst[device["path"]] = {quantity: (-1.0, None) for quantity in QUANTITIES}
    for (bench, corner), (runs, peaks) in results.items():
        for number, run_peak in enumerate(peaks, 1):
            for path, quantities in run_peak.items():
                for quantity, (value, instant) in quantities.items():
                    if value > worst[path][quantity][0]:
                        worst[path][quantity] = (value, (f"{bench}/{number}", corner, instant))

    def where(entry):
        run, corner, instant = entry[1]
        return f"{run} {corner} {instant * 1e6:.4g}us"

    ordered = sorted(devices, key=lambda device: -worst[device["path"]]["vgs"][0])
    rows = [["device", "type", "W um", "L um", "|VGS| V", "at", "|VDS| V", "at", "|VGD| V", "at", "flag"]]
    for device in ordered:
        peak = worst[device["path"]]
        row = [device["path"], MOS_TYPES[device["model"]], f"{device['w'] * 1e6:g}", f"{device['l'] * 1e6:g}"]
        for quantity in QUANTITIES:
            row += [f"{peak[quantity][0]:.3f}", where(peak[quantity])]
        row.append(flag(device, peak) or "-")
        rows.append(row)
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    table = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]

    lines = [f"Generated by bench/stress.py from the {', '.join(benches)} benches "
             f"at the {', '.join(corners)} corners.", "", "Runs"]
    for bench in benches:
        runs = results[(bench, corners[0])][0]
        for number, run in enumerate(runs, 1):
            lines.append(f"  {bench}/{number}  {run['label'] or '-'}  ({run['command']})")
    lines += ["", f"Peak terminal voltages over all runs, time points and corners; rated |VGS| {RATED_VGS} V "
              f"for L >= 0.6 um (sg13_hv_nmos) and L >= 0.5 um (sg13_hv_pmos).", ""]
    lines += table

    over = [device for device in ordered if flag(device, worst[device["path"]])]
    lines += ["", f"Over {RATED_VGS} V gate stress: {len(over)} of {len(devices)} devices"]
    for device in over:
        peak = worst[device["path"]]
        lines.append(f"  {device['path']}  L {device['l'] * 1e6:g} um  "
                     f"|VGS| {peak['vgs'][0]:.3f} V  |VGD| {peak['vgd'][0]:.3f} V  {flag(device, peak)}")
    return "\n".join(lines) + "\n"


def parser():
    main_parser = argparse.ArgumentParser(description=__doc__)
    main_parser.add_argument("--bench", action="append", help="bench deck name in bench/, repeatable; default startup, settle and wakeup")
    main_parser.add_argument("--corner", action="append", help="corner of signoff/arudriver.limits.toml, repeatable; default ff_hot and fs_cold")
    main_parser.add_argument("--out", default="doc/stress.txt", help="report file, relative to the repository")
    main_parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    main_parser.add_argument("--work", default="/tmp/stress_work", help="run folders, one per bench and corner")
    return main_parser


def main(argv=None):
    args = parser().parse_args(argv)
    benches = args.bench or ["startup", "settle", "wakeup"]
    corner_names = args.corner or ["ff_hot", "fs_cold"]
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

        cells = read_cells([ROOT / "spice" / f"{cell}.spice" for cell in CELLS])
        devices = {bench: bench_devices(cells, logical_lines(ROOT / "bench" / f"{bench}.sp")) for bench in benches}
        reference = sorted(device["path"] for device in devices[benches[0]])
        for bench in benches[1:]:
            if sorted(device["path"] for device in devices[bench]) != reference:
                raise StressError(f"bench {bench} holds other devices than bench {benches[0]}")

        work = Path(args.work)
        jobs = [(bench, name) for bench in benches for name in corner_names]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {job: pool.submit(simulate, job[0], corners[job[1]], devices[job[0]], work) for job in jobs}
            try:
                results = {job: future.result() for job, future in futures.items()}
            except StressError:
                pool.shutdown(cancel_futures=True)
                raise

        text = report(devices[benches[0]], results, benches, corner_names)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    print(f"stress: {len(jobs)} runs in {time.monotonic() - started:.0f} s, written to {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
