#!/usr/bin/env python3
"""Model bench: fits the Verilog-A model of arudriver at one corner and compares it with the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import measure  # noqa: E402

AC_DECK = ROOT / "bench" / "ac.sp"
SETTLE_DECK = ROOT / "bench" / "settle.sp"
FUNCTION_DECK = ROOT / "bench" / "function.sp"
MODEL_SOURCE = ROOT / "model" / "arudriver.va"

TOP_INCLUDE = ".include spice/arudriver.spice"
OPERATING_POINT_INCLUDE = ".include bench/operating_point.inc"
DUT_LINE = "XDUT vinp vinm voutp voutm vref vdd 0 pd arudriver"
MODEL_NAME = "arudriver_fit"

FREQ = 10e3
PERIODS = 4
HARMONICS = 9
VREF = 1.5

# The model's tran step is finer than the function bench's so that the record resolves the
# harmonics; the circuit around it is the bench's own.
FUNCTION_TRAN = "tran 50n 600u 0 50n uic"
MODEL_FUNCTION_TRAN = "tran 5n 600u 0 5n uic"


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    return folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), vdd


def substitute(text, old, new, source):
    if text.count(old) != 1:
        raise BenchError(f"{source.name}: expected exactly one line '{old}'")
    return text.replace(old, new)


def run(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    lines = log.read_text(errors="replace").splitlines()
    errors = [line for line in lines if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({errors[0].strip() if errors else f'exit {result.returncode}'}), see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name}: no {output} written, see {log}")


# TRANSISTOR DECKS

def transistor_includes(header, netlist):
    return f".include {header}\n.include {netlist}\n{TOP_INCLUDE}"


def transistor_text(text, header, netlist, source="deck"):
    """A bench deck that instantiates arudriver, made to run in another folder on the given netlist."""
    text = substitute(text, TOP_INCLUDE, transistor_includes(header, netlist), Path(source))
    return text.replace(OPERATING_POINT_INCLUDE, f".include {ROOT}/bench/operating_point.inc")


def step_deck(header, netlist):
    text = transistor_text(SETTLE_DECK.read_text(), header, netlist, SETTLE_DECK)
    return substitute(text, "wrdata settle.txt", "wrdata step.txt", SETTLE_DECK)


def loop_deck(header, netlist):
    # The ac bench itself, run in this folder.
    text = transistor_text(AC_DECK.read_text(), header, netlist, AC_DECK)
    return substitute(text, "wrdata loop_gain.txt", "wrdata loop.txt", AC_DECK)


def stage_deck(header, netlist, vdd):
    return f"""arudriver output stage DC transfer

.include {header}
.include {netlist}
.option reltol=1e-7 abstol=1e-16 vntol=1e-10

* SUPPLY
VDD vdd 0 {{vdd}}

* FOLD OUTPUT BRANCHES
* Copies of the fold's top source, sink and cascodes, as in the class-AB block bench.
XTP tp vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4
XCP gp vcp tp vdd sg13_hv_pmos w=20u l=0.5u ng=2
XSN sn vbn 0 0 sg13_hv_nmos w=40u l=4u ng=4
XCN gn vcn sn 0 sg13_hv_nmos w=12u l=0.6u ng=2

* DRIVE CURRENT INTO GN
* A stiff loop holds the output at mid, and VAM reads the current that the stage needs
* there as a branch current, since the voltage that it leaves across any resistor is far
* below the solver's tolerance.
VMID mid 0 {{vdd / 2}}
EFB drive 0 out mid 1e4
RFB drive gx 10meg
VAM gx gn 0
CL out 0 5p

* POWER-DOWN HELD LOW
VPD pd 0 0

XBIAS vdd 0 vbp vcp vbn vcn pd aru_bias
XSIDE vdd 0 gp gn tp sn out vbp vbn pd aru_classab

.control
set num_threads=1
save out i(vam)
dc VMID 0.05 {vdd - 0.05:.4f} 0.01
let drive = i(vam)
wrdata stage.txt v(out) drive
.endc
.end
"""


def sweep_deck(header, netlist, vdd):
    reach = vdd + 0.4
    return f"""arudriver DC transfer in unity feedback

{transistor_includes(header, netlist)}

* SUPPLY AND REFERENCE
* vref at mid-supply, so that both outputs reach both swing limits.
VDD vdd 0 {{vdd}}
VREF vref 0 {{vdd / 2}}

* UNITY FEEDBACK WITH A SWEPT DIFFERENTIAL SOURCE
VCTL ctl 0 0
ESP vstp voutm ctl 0 0.5
ESM vstm voutp ctl 0 -0.5
RSP vstp vinp 50
RSM vstm vinm 50

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

XDUT vinp vinm voutp voutm vref vdd 0 pd arudriver
.include {ROOT}/bench/operating_point.inc

.control
set num_threads=1
save voutp voutm i(vdd)
dc VCTL {-reach:.4f} {reach:.4f} 0.02
let supply = -i(vdd)
wrdata sweep.txt v(voutp) v(voutm) supply
.endc
.end
"""


# MODEL DECKS

def model_text(text, header, osdi, parameters, source="deck"):
    """The same bench deck with the fitted model in place of the transistors."""
    source = Path(source)
    card = fit.model_card(MODEL_NAME, parameters)
    text = substitute(text, TOP_INCLUDE, f".include {header}\n{card}", source)
    text = substitute(text, DUT_LINE, f"NDUT vinp vinm voutp voutm vref vdd 0 pd {MODEL_NAME}", source)
    text = text.replace(OPERATING_POINT_INCLUDE, "")
    return substitute(text, ".control\n", f".control\npre_osdi {osdi}\n", source)


def model_deck(source, header, osdi, parameters, old_tran=None, new_tran=None):
    text = model_text(source.read_text(), header, osdi, parameters, source)
    if old_tran:
        text = substitute(text, old_tran, new_tran, source)
    return text


def compile_model(folder):
    osdi = Path(folder) / "arudriver.osdi"
    osdi.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    (Path(folder) / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed, see {Path(folder) / 'openvaf.log'}")
    return osdi


def fit_model(folder, header, netlist, vdd):
    """Runs the transistor records that the fit needs in folder and returns the fitted parameters."""
    run(folder, "step", step_deck(header, netlist), ["step.txt"])
    run(folder, "loop", loop_deck(header, netlist), ["loop.txt"])
    run(folder, "stage", stage_deck(header, netlist, vdd), ["stage.txt"])
    run(folder, "sweep", sweep_deck(header, netlist, vdd), ["sweep.txt"])
    return fit.fit(folder, vdd)


def main():
    try:
        folder, header, netlist, vdd = environment()

        # TRANSISTOR RUNS AND FIT
        parameters = fit_model(folder, header, netlist, vdd)
        osdi = compile_model(folder)

        # MODEL RUNS
        run(folder, "model_settle", model_deck(SETTLE_DECK, header, osdi, parameters), ["settle.txt"])
        run(folder, "model_function",
            model_deck(FUNCTION_DECK, header, osdi, parameters, FUNCTION_TRAN, MODEL_FUNCTION_TRAN),
            ["function.txt"])

        # SETTLING, BOTH FROM THIS RUN
        settle_arguments = dict(edges=list(fit.EDGES), window=fit.WINDOW, step=fit.STEP, band=0.0005,
                                directions=list(fit.DIRECTIONS))
        time, (vdiff,) = measure.read_wrdata(folder / "step.txt", 1)
        transistor_time = max(edge["time"] for edge in measure.settle_edges(time, vdiff, **settle_arguments))
        time, (vdiff,) = measure.read_wrdata(folder / "settle.txt", 1)
        model_time = max(edge["time"] for edge in measure.settle_edges(time, vdiff, **settle_arguments))
        error_pct = abs(model_time - transistor_time) / transistor_time * 100

        # DISTORTION
        time, (source, vdiff, ocm) = measure.read_wrdata(folder / "function.txt", 3)
        thd_db = measure.harmonic_distortion(time, vdiff, FREQ, PERIODS, HARMONICS)
        gain_error, _ = measure.function_errors(time, source, vdiff, ocm, FREQ, PERIODS, VREF)

    except (BenchError, fit.FitError, measure.MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures = {
        "settle_error_pct": error_pct,
        "transistor_settle_us": transistor_time * 1e6,
        "model_settle_us": model_time * 1e6,
        "thd_db": thd_db,
        "model_gain_error_pct": gain_error,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is undefined", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
