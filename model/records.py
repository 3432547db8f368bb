#!/usr/bin/env python3
import argparse
import csv
import io
import math
import re
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import measure  # noqa: E402

CONFIG = "bench/records.toml"
FUNCTION_DECK = ROOT / "bench" / "function.sp"
SETTLE_DECK = ROOT / "bench" / "settle.sp"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FAILURE = re.compile(r"^failed ([a-z0-9_]+): (.*)$")
VIEWS = ("transistors", "model")


class RecordError(Exception):
    pass


def replace_once(text, old, new, source):
    if text.count(old) != 1:
        raise RecordError(f"{source.name}: expected exactly one '{old}'")
    return text.replace(old, new)


# DISTORTION CASES
# Each run is a start-up of 100 us, well past the supply ramp and the CM loop's settling,
# followed by the periods that are measured. At 1 kHz only two periods are taken, because
# each one costs the transistor run 200000 steps of 5 ns.
START_UP = 100e-6
MAX_STEP_NS = 5
HARMONICS = 9
THD_CASES = ((1e3, 2), (10e3, 4), (100e3, 8))


def frequency_label(freq):
    return f"{freq / 1e3:g}khz"


def function_text(freq, periods, output):
    text = FUNCTION_DECK.read_text()
    text = replace_once(text, "arudriver gain -1 at 10 kHz", f"arudriver gain -1 at {freq / 1e3:g} kHz", FUNCTION_DECK)
    text = replace_once(text, "VSP srcp 0 sin(1.5 0.5 10k)", f"VSP srcp 0 sin(1.5 0.5 {freq:g})", FUNCTION_DECK)
    text = replace_once(text, "VSM srcm 0 sin(1.5 -0.5 10k)", f"VSM srcm 0 sin(1.5 -0.5 {freq:g})", FUNCTION_DECK)
    stop = START_UP + periods / freq
    text = replace_once(text, "tran 50n 600u 0 50n uic", f"tran {MAX_STEP_NS}n {stop:.9g} 0 {MAX_STEP_NS}n uic", FUNCTION_DECK)
    return replace_once(text, "wrdata function.txt", f"wrdata {output}", FUNCTION_DECK)


def distortion(path, freq, periods):
    """THD of the differential output and of the source in the same run."""
    time_axis, (source, vdiff, _) = measure.read_wrdata(path, 3)
    return (measure.harmonic_distortion(time_axis, vdiff, freq, periods, HARMONICS),
            measure.harmonic_distortion(time_axis, source, freq, periods, HARMONICS))


# SETTLING CASES
# The settle bench's edges: + at 5 us, - at 10 us, each judged over 4.9 us.
EDGES = (5e-6, 10e-6)
DIRECTIONS = (1, -1)
WINDOW = 4.9e-6
BAND = 0.0005
AGREEMENT_PCT = 15.0

STEP_CASES = {  # differential step in V, load per side
    "step_0v2": (0.2, "5p"),
    "step_0v5": (0.5, "5p"),
    "step_1v6": (1.6, "5p"),
    "load_2p": (1.0, "2p"),
    "load_10p": (1.0, "10p"),
    "load_50p": (1.0, "50p"),
}
SAR_CASE = "sar_5p"
SAR_HELD = 0.5  # differential output held by the amplifier, V
SAR_CAPACITOR = "5p"
SAR_SWITCH = 200
SETTLE_CASES = (*STEP_CASES, SAR_CASE)

CASE_ABOUT = {
    "step_0v2": "0.2 V differential step, unity feedback, 5 pF per side",
    "step_0v5": "0.5 V differential step, unity feedback, 5 pF per side",
    "step_1v6": "1.6 V differential step, unity feedback, 5 pF per side",
    "load_2p": "1 V differential step, unity feedback, 2 pF per side",
    "load_10p": "1 V differential step, unity feedback, 10 pF per side",
    "load_50p": "1 V differential step, unity feedback, 50 pF per side",
    "sar_5p": "5 pF per side charged to -0.5 V, switched through 200 Ohm onto the held +0.5 V output (1 V step)",
}

SETTLE_SOURCES = ("VSTP vstp voutm pwl(0 -0.25 {edge1} -0.25 {edge1 + 5n} 0.25 {edge2} 0.25 {edge2 + 5n} -0.25)",
                  "VSTM vstm voutp pwl(0 0.25 {edge1} 0.25 {edge1 + 5n} -0.25 {edge2} -0.25 {edge2 + 5n} 0.25)")
SETTLE_LOADS = ("CLP voutp 0 5p", "CLM voutm 0 5p")


def step_text(step, load, output):
    text = bench.settle_text(step, output)
    text = replace_once(text, SETTLE_LOADS[0], f"CLP voutp 0 {load}", SETTLE_DECK)
    return replace_once(text, SETTLE_LOADS[1], f"CLM voutm 0 {load}", SETTLE_DECK)


def sar_text(output):
    text = SETTLE_DECK.read_text()
    quarter = f"{SAR_HELD / 2:.6g}"
    low, high = 1.5 - SAR_HELD / 2, 1.5 + SAR_HELD / 2
    text = replace_once(text, SETTLE_SOURCES[0], f"VSTP vstp voutm {quarter}", SETTLE_DECK)
    text = replace_once(text, SETTLE_SOURCES[1], f"VSTM vstm voutp -{quarter}", SETTLE_DECK)
    sampling = f"""{SETTLE_LOADS[1]}

* SAR SAMPLING CAPACITORS
* Each starts charged to the opposite code, so the switch at 5 us shares a full code of charge with the outputs.
CSP sarp 0 {SAR_CAPACITOR} ic={low:.6g}
CSM sarm 0 {SAR_CAPACITOR} ic={high:.6g}
SSP voutp sarp sample 0 sampling
SSM voutm sarm sample 0 sampling
VSAMPLE sample 0 pwl(0 0 5u 0 5.005u 1)
.model sampling sw vt=0.5 vh=0.1 ron={SAR_SWITCH} roff=1e12"""
    text = replace_once(text, SETTLE_LOADS[1], sampling, SETTLE_DECK)
    return replace_once(text, "wrdata settle.txt", f"wrdata {output}", SETTLE_DECK)


def settling(case, path):
    time_axis, (vdiff,) = measure.read_wrdata(path, 1)
    if case == SAR_CASE:
        return measure.recovery_time(time_axis, vdiff, EDGES[0], WINDOW, SAR_HELD, 2 * SAR_HELD, BAND)
    step, _ = STEP_CASES[case]
    edges = measure.settle_edges(time_axis, vdiff, list(EDGES), WINDOW, step, BAND, list(DIRECTIONS))
    return max(edge["time"] for edge in edges)


def difference_pct(transistors, model):
    if not transistors > 0:
        raise RecordError(f"transistor settling time {transistors:.3g} s is not positive")
    return abs(model - transistors) / transistors * 100


# COMMAND BENCHES
# Each runs at one corner inside signoff. A failed case is reported and the others still run,
# and the bench then exits non-zero.

def timed(label, action):
    begin = time.monotonic()
    result = action()
    print(f"{label}: {time.monotonic() - begin:.1f} s", file=sys.stderr)
    return result


def fitted_model(folder, header, netlist, vdd):
    fit_folder = folder / "fit"
    fit_folder.mkdir(exist_ok=True)
    parameters = timed("fit", lambda: bench.fit_model(fit_folder, header, netlist, vdd))
    return parameters, bench.compile_model(fit_folder)


def deck_for(view, text, header, netlist, osdi, parameters):
    if view == "transistors":
        return bench.transistor_text(text, header, netlist)
    if osdi is None:
        raise RecordError("no fitted model")
    return bench.model_text(text, header, osdi, parameters)


def thd_cases():
    cases = []
    for freq, periods in THD_CASES:
        for view in VIEWS:
            key = f"{view}_{frequency_label(freq)}"
            output = f"{key}.txt"

            def reduce(path, key=key, freq=freq, periods=periods):
                output_thd, source_thd = distortion(path, freq, periods)
                return {f"{key}_thd_db": output_thd, f"{key}_source_thd_db": source_thd}
            cases.append((key, view, function_text(freq, periods, output), output, reduce))
    return cases


def model_check_cases():
    cases = []
    for case in SETTLE_CASES:
        for view in VIEWS:
            key = f"{case}_{view}"
            output = f"{key}.txt"
            text = sar_text(output) if case == SAR_CASE else step_text(*STEP_CASES[case], output)

            def reduce(path, key=key, case=case):
                return {f"{key}_us": settling(case, path) * 1e6}
            cases.append((key, view, text, output, reduce))
    return cases


def run_bench(name):
    folder, header, netlist, vdd, lp = bench.environment()
    if lp:
        raise bench.BenchError("the records are taken in the normal mode, lp = 0")
    cases = thd_cases() if name == "thd" else model_check_cases()
    figures, failures = {}, []
    try:
        parameters, osdi = fitted_model(folder, header, netlist, vdd)
    except Exception as error:
        parameters, osdi = None, None
        failures.append(("fit", str(error)))

    for key, view, text, output, reduce in cases:
        try:
            deck = deck_for(view, text, header, netlist, osdi, parameters)
            timed(key, lambda: bench.run(folder, key, deck, [output]))
            figures.update(reduce(folder / output))
        except Exception as error:
            failures.append((key, str(error)))

    if name == "model_check":
        for case in SETTLE_CASES:
            transistors, model = figures.get(f"{case}_transistors_us"), figures.get(f"{case}_model_us")
            if transistors is not None and model is not None:
                try:
                    figures[f"{case}_difference_pct"] = difference_pct(transistors, model)
                except RecordError as error:
                    failures.append((case, str(error)))

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for key, reason in failures:
        print(f"failed {key}: {reason}")
    return 1 if failures else 0


# COLLECTORS

def corners():
    return [corner["name"] for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]]


def simulate(name, corner_list, out, jobs):
    command = ["signoff", "sim", CONFIG, name, "--corner", ",".join(corner_list), "-j", str(jobs), "--out", str(out)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return shlex.join(command), run.returncode, run.stdout + run.stderr


def read_log(path):
    """Figures and failure lines of one command bench's log."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no run log")
    figures, failures = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        failure = FAILURE.match(line)
        if failure:
            failures[failure.group(1)] = failure.group(2)
            continue
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {line!r} is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: {line!r} is not finite")
            figures[match.group(1)] = value
    return figures, failures


def corner_log(out, name, corner):
    path = Path(out) / "spec" / name / corner / "command.log"
    try:
        return read_log(path)
    except RecordError as error:
        return {}, {"run": str(error)}


def reason_for(failures, *keys):
    for key in (*keys, "fit", "run"):
        if key in failures:
            return f"{key}: {failures[key]}" if key in ("fit", "run") else failures[key]
    return "not printed"


def thd_rows(corner, figures, failures):
    rows = []
    for freq, periods in THD_CASES:
        for view in VIEWS:
            key = f"{view}_{frequency_label(freq)}"
            output, source = figures.get(f"{key}_thd_db"), figures.get(f"{key}_source_thd_db")
            stop_us = (START_UP + periods / freq) * 1e6
            if output is None or source is None:
                rows.append([corner, f"{freq:g}", view, periods, f"{stop_us:g}", "", "", "", "failed: " + reason_for(failures, key)])
            else:
                rows.append([corner, f"{freq:g}", view, periods, f"{stop_us:g}", f"{output:.2f}", f"{source:.2f}",
                             f"{output - source:.2f}", "ok"])
    return rows


def run_record(name, args, rows_of):
    """Runs one bench of the records at every asked corner and turns each corner's log into rows."""
    out = Path(args.work) / name
    command, _, _ = simulate(name, args.corner, out, args.jobs)
    rows = []
    for corner in args.corner:
        rows += rows_of(corner, *corner_log(out, name, corner))
    return command, rows


def collect_thd(args):
    command, rows = run_record("thd", args, thd_rows)
    failed = sum(row[-1] != "ok" for row in rows)

    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["corner", "freq_hz", "view", "periods", "stop_us", "thd_db", "source_thd_db", "above_source_db", "status"])
    writer.writerows(rows)
    lines = [f"Generated by model/records.py thd (make thd): {command}",
             f"THD of v(voutp)-v(voutm) to the {HARMONICS}th harmonic over the last periods of each run, gain -1 network of "
             f"bench/function.sp, 2 Vpp differential, {MAX_STEP_NS} ns maximum step; source_thd_db is v(srcp)-v(srcm) of the same run; "
             f"{failed} of {len(rows)} runs failed",
             *buffer.getvalue().splitlines()]
    return lines, failed


def model_check_rows(corner, figures, failures):
    rows = []
    for case in SETTLE_CASES:
        transistors, model = figures.get(f"{case}_transistors_us"), figures.get(f"{case}_model_us")
        difference = figures.get(f"{case}_difference_pct")
        if transistors is None or model is None or difference is None:
            reason = reason_for(failures, f"{case}_transistors", f"{case}_model", case)
            rows.append((corner, case, transistors, model, None, f"FAIL ({reason})"))
        else:
            rows.append((corner, case, transistors, model, difference, "met" if difference <= AGREEMENT_PCT else "MISSED"))
    return rows


def number(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def collect_model_check(args):
    command, rows = run_record("model_check", args, model_check_rows)
    misses = [row for row in rows if row[-1] != "met"]

    lines = [f"Generated by model/records.py model-check (make model-check): {command}",
             f"Settling time to {BAND * 100:g} % of the step, transistors (extracted cells) against the model fitted at the same corner,",
             f"on cases that the fit does not use. The model must agree within {AGREEMENT_PCT:g} %.", "",
             "Cases"]
    lines += [f"  {case:10}{CASE_ABOUT[case]}" for case in SETTLE_CASES]
    lines += ["", f"{'corner':9}{'case':11}{'transistors_us':>15}{'model_us':>10}{'difference_pct':>16}  verdict"]
    for corner, case, transistors, model, difference, verdict in rows:
        lines.append(f"{corner:9}{case:11}{number(transistors, 4):>15}{number(model, 4):>10}{number(difference, 1):>16}  {verdict}")
    lines += ["", f"{len(misses)} of {len(rows)} cases missed or failed"]
    for corner, case, transistors, model, difference, verdict in misses:
        if difference is None:
            lines.append(f"  {corner} {case}: {verdict}")
        else:
            lines.append(f"  {corner} {case}: {difference:.1f} % (transistors {transistors:.4f} us, model {model:.4f} us)")
    return lines, len(misses)


def main(argv=None):
    main_parser = argparse.ArgumentParser(description="Records of the transistors against the fitted model.")
    commands = main_parser.add_subparsers(dest="command", required=True)

    bench_parser = commands.add_parser("bench", help="one command bench of bench/records.toml, run by signoff at one corner")
    bench_parser.add_argument("name", choices=["thd", "model_check"])

    for name in ("thd", "model-check"):
        record = commands.add_parser(name, help=f"runs the {name} bench at every corner and writes its record")
        record.add_argument("--out", required=True, help="record file")
        record.add_argument("--work", default="build/records", help="run folders")
        record.add_argument("--corner", type=lambda text: text.split(","), default=None,
                            help="corners, with commas between them; default every corner of bench/records.toml")
        record.add_argument("--jobs", type=int, default=3, help="corners run at once, one thread each")
    args = main_parser.parse_args(argv)

    if args.command == "bench":
        try:
            return run_bench(args.name)
        except Exception as error:
            print(f"records {args.name}: {error}", file=sys.stderr)
            return 1

    args.corner = args.corner or corners()
    unknown = sorted(set(args.corner) - set(corners()))
    if unknown:
        print(f"records {args.command}: no corner {', '.join(unknown)} in {CONFIG}", file=sys.stderr)
        return 1
    lines, failed = {"thd": collect_thd, "model-check": collect_model_check}[args.command](args)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[:3]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
