#!/usr/bin/env python3
"""Model bench: fits the Verilog-A model of arudriver at one corner and compares it with the transistors."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import measure  # noqa: E402
import sweeps  # noqa: E402

AC_DECK = ROOT / "bench" / "ac.sp"
SETTLE_DECK = ROOT / "bench" / "settle.sp"
FUNCTION_DECK = ROOT / "bench" / "function.sp"
NOISE_DECK = ROOT / "bench" / "noise.sp"
CMLOOP_DECK = ROOT / "bench" / "cmloop.sp"
FOLLOW_DECK = ROOT / "bench" / "cm_follow.sp"
INPUT_DECK = ROOT / "bench" / "input.sp"
BIAS_DECK = ROOT / "bench" / "bias_modes.sp"
WAKEUP_DECK = ROOT / "bench" / "wakeup.sp"
MODE_DECK = ROOT / "bench" / "mode.sp"
ACQUIRE_DECK = ROOT / "bench" / "pga_acquire.sp"
MODEL_SOURCE = ROOT / "model" / "arudriver.va"
MACRO_MODEL = ROOT / "model" / "arudriver_pga_model.spice"

TOP_INCLUDE = ".include spice/arudriver.spice"
OPERATING_POINT_INCLUDE = ".include bench/operating_point.inc"
DUT_LINE = "XDUT vinp vinm voutp voutm vref vdd 0 pd lp arudriver"
LP_LINE = ".param lp = 0"
MODEL_NAME = "arudriver_fit"
PGA_INCLUDE = ".include spice/arudriver_pga.spice"
PGA_DUT_LINE = "XDUT ainp ainm voutp voutm vref vdd 0 pd lp g0 g1 vddd arudriver_pga"

FREQ = 10e3
PERIODS = 4
HARMONICS = 9
VREF = 1.5

# Settle bench conditions, on which the model is judged and never fitted
SETTLE_STEP = 1.0
BAND = 0.0005

# Loads of the model's loop-gain rows, none of which the fit uses
CHECK_LOADS = (2e-12, 10e-12, 20e-12, 50e-12)
LOAD_LINE = ".param cload=5p"
# The ac bench's sweep, and the fit's, which starts three decades lower
AC_SWEEP = "ac dec 40 1 1g"
FIT_SWEEP = "ac dec 40 1m 1g"

# Only the phase margin and unity-gain frequency are compared. At a light load the model's
# phase may never reach -180 degrees below 1 GHz, where the gain-margin measures find nothing.
GAIN_MARGIN = re.compile(r"\b(f180|mag180|gm|gm_db)\b")

# Noise: the fit's record avoids the judged frequencies, which are decades from 1 kHz
NOISE_LINE = "noise v(voutp,voutm) vip lin 1 100k 100k"
NOISE_FIT = "noise v(voutp,voutm) vip dec 4 13 5meg"
NOISE_CHECK = "noise v(voutp,voutm) vip dec 1 1k 1meg"
NOISE_POINTS = {"1k": 1e3, "100k": 100e3, "1meg": 1e6}

# The model's tran step is finer than the function bench's so that the record resolves the
# harmonics; the circuit around it is the bench's own.
FUNCTION_TRAN = "tran 50n 600u 0 50n uic"
MODEL_FUNCTION_TRAN = "tran 5n 600u 0 5n uic"

# Wake-up and mode change, measured as the wakeup and mode benches' post lines measure them
WAKE_START = 10e-6
WAKE_HELD = -1.0
WAKE_CASES = ("low", "high")
LP_EDGE_IN = 25e-6
LP_EDGE_OUT = 40e-6
MODE_WINDOW = 15e-6
NORMAL_CURRENT = 107e-6
LP_CURRENT = 37e-6
CURRENT_TOLERANCE = 0.6
OUTPUT_CM_TOLERANCE = 0.010
VDIFF_TOLERANCE = 0.02
POWERED_DOWN = 2e-6
DOWN_CURRENT = 1e-6

# Acquisition of the macro on the pga_acquire deck, both cases in each run
ACQUIRE_GAINS = (1, 8)
ACQUIRE_CASES = ("tracking", "channel")
ACQUIRE_MEASURES = ("track_final", "track_last", "channel_final", "channel_last")


# The network's elements as the kit gives them at the corner: one string unit and the tap gates at the
# summing node's 1.5 V, and one phase-lead cap, as drawn in aru_gain. The drawing's own wire capacitance
# is read from aru_gain's extraction in the netlist.
NETWORK_FREQ = 1e6
GAIN_CELL = "aru_gain"
STRING_UNITS = 180
SUMMING_NODES = ("vinp", "vinm")

# Fit records of each mode go in a folder of their own, since their files share names.
MODE_FOLDERS = {False: "normal", True: "lp"}


# Four runs at a time: the bench's own runs are independent, and signoff starts several benches at once.
# The fault that this bench catches runs it alone, two corners at a time, where two runs each left cores idle.
RUNS_AT_ONCE = 4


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
    try:
        lp = measure.lp_mode()
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    return folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), vdd, lp


def substitute(text, old, new, source):
    if text.count(old) != 1:
        raise BenchError(f"{source.name}: expected exactly one line '{old}'")
    return text.replace(old, new)


def run(folder, name, text, outputs):
    """One ngspice run. name may lead with a subfolder of folder, where the run then takes place."""
    deck = Path(folder) / f"{name}.sp"
    log = deck.with_suffix(".log")
    folder = deck.parent
    folder.mkdir(parents=True, exist_ok=True)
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


def run_all(folder, runs):
    """Independent runs, RUNS_AT_ONCE at a time, each ngspice on one thread. If any fails, the bench stops
    with the first failed run in list order, once the others have ended."""
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        for future in [pool.submit(run, folder, name, text, outputs) for name, text, outputs in runs]:
            future.result()


# TRANSISTOR DECKS

def transistor_includes(header, netlist):
    return f".include {header}\n.include {netlist}\n{TOP_INCLUDE}"


def in_mode(text, lp, source):
    """The deck at lp = 1 where asked. signoff restates the parameter only for plain decks."""
    return substitute(text, LP_LINE, ".param lp = 1", Path(source)) if lp else text


def transistor_text(text, header, netlist, source="deck", lp=False):
    """A bench deck that instantiates arudriver, made to run in another folder on the given netlist."""
    text = substitute(text, TOP_INCLUDE, transistor_includes(header, netlist), Path(source))
    text = in_mode(text, lp, source)
    return text.replace(OPERATING_POINT_INCLUDE, f".include {ROOT}/bench/operating_point.inc")


# BENCH DECKS WITH ANOTHER LOAD, STEP OR RECORD

def loaded(text, cload, record):
    text = substitute(text, LOAD_LINE, f".param cload={cload * 1e12:g}p", AC_DECK)
    return substitute(text, "wrdata loop_gain.txt", f"wrdata {record}", AC_DECK)


def without_gain_margin(text):
    return "\n".join(line for line in text.split("\n") if not GAIN_MARGIN.search(line))


def settle_text(step, record):
    text = SETTLE_DECK.read_text()
    # Each floating source carries a quarter of the differential step.
    quarter = step / 4
    for old, new in (("-0.25", f"-{quarter:g}"), (" 0.25", f" {quarter:g}")):
        text = "\n".join(line.replace(old, new) if line.startswith(("VSTP", "VSTM")) else line
                         for line in text.split("\n"))
    return substitute(text, "wrdata settle.txt", f"wrdata {record}", SETTLE_DECK)


def noise_text(analysis, record):
    text = NOISE_DECK.read_text()
    head, tail = text.split(NOISE_LINE)
    return f"{head}{analysis}\nsetplot noise1\nwrdata {record} inoise_spectrum\n.endc\n.end\n"


def cm_loop_text():
    text = CMLOOP_DECK.read_text()
    line = "let phase = 180 / pi * cph(loop)\n"
    return substitute(text, line, f"{line}wrdata cm_loop.txt mag phase\n", CMLOOP_DECK)


def stage_deck(header, netlist, vdd, lp=False):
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

* LOAD FOR GM2
* Open in the first sweeps; then the stage must drive it, and the gate moves by the
* load current over gm2.
VLOAD lmid 0 {{vdd / 2}}
RLOAD out lmid 1e15

* POWER-DOWN HELD LOW AND THE MODE
VPD pd 0 0
VLP lp 0 {{{int(lp)} * vdd}}

XBIAS vdd 0 vbp vcp vbn vcn pd lp aru_bias
XSIDE vdd 0 gp gn tp sn out vbp vbn pd aru_classab

.control
set num_threads=1
save out gn i(vam)
dc VMID 0.05 {vdd - 0.05:.4f} 0.01
let drive = i(vam)
wrdata stage.txt v(out) drive
dc VMID {vdd / 2 - 0.2:.4f} {vdd / 2 + 0.2:.4f} 0.01
wrdata stage_open.txt v(out) v(gn)
alter rload = 20k
dc VMID {vdd / 2 - 0.2:.4f} {vdd / 2 + 0.2:.4f} 0.01
wrdata stage_loaded.txt v(out) v(gn)
.endc
.end
"""


def pair_deck(header, netlist, vdd, lp=False):
    return f"""arudriver input pair DC transfer through the fold

.include {header}
.include {netlist}

* SUPPLY, REFERENCE AND INPUTS ABOUT 1.5 V
VDD vdd 0 {{vdd}}
VREF vref 0 1.5
VCTL ctl 0 0
VCM cm 0 1.5
EVP vinp cm ctl 0 0.5
EVM vinm cm ctl 0 -0.5

* CLASS-AB GATES AND OUTPUTS HELD
* As in the fold block bench, each source takes the fold's current at its gate node.
VGPP gp_p 0 {{vdd - 0.74}}
VGPM gp_m 0 {{vdd - 0.74}}
VGNP gn_p 0 0.77
VGNM gn_m 0 0.77
VOP voutp 0 1.5
VOM voutm 0 1.5

* POWER-DOWN HELD LOW AND THE MODE
VPD pd 0 0
VLP lp 0 {{{int(lp)} * vdd}}

XBIAS vdd 0 vbp vcp vbn vcn pd lp aru_bias
XFOLD vdd 0 vinp vinm gp_p gn_p gp_m gn_m cp_p cn_p cp_m cn_m cmc vbp vcp vbn vcn aru_fold
XCMFB vdd 0 voutp voutm vref cmc vbp vbn vcn pd aru_cmfb

.control
set num_threads=1
save i(vgnp) i(vgnm)
dc VCTL -0.6 0.6 0.005
let steered = i(vgnm) - i(vgnp)
wrdata pair.txt steered
.endc
.end
"""


def limit_deck(header, netlist, vdd, lp=False):
    return f"""arudriver output current with one output held at each swing end

{transistor_includes(header, netlist)}

* SUPPLY AND REFERENCE
VDD vdd 0 {{vdd}}
VREF vref 0 1.5

* UNITY FEEDBACK
* voutp is held by VFORCE, so both loops drive it as hard as the amplifier can.
RSP voutm vinp 50
RSM voutp vinm 50
VFORCE voutp 0 0.35
CLM voutm 0 5p

* POWER-DOWN HELD LOW AND THE MODE
VPD pdsrc 0 0
RPD pdsrc pd 1k
VLP lpsrc 0 {{{int(lp)} * vdd}}
RLP lpsrc lp 1k

XDUT vinp vinm voutp voutm vref vdd 0 pd lp arudriver
.include {ROOT}/bench/operating_point.inc

.control
set num_threads=1
save voutp voutm i(vforce)
dc VFORCE 0.35 {vdd - 0.35:.4f} {vdd - 0.7:.4f}
wrdata limit.txt i(vforce)
.endc
.end
"""


def sweep_deck(header, netlist, vdd, lp=False):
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

* POWER-DOWN HELD LOW AND THE MODE
VPD pdsrc 0 0
RPD pdsrc pd 1k
VLP lpsrc 0 {{{int(lp)} * vdd}}
RLP lpsrc lp 1k

XDUT vinp vinm voutp voutm vref vdd 0 pd lp arudriver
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

def model_text(text, header, osdi, parameters, source="deck", lp=False):
    """The same bench deck with the fitted model in place of the transistors."""
    source = Path(source)
    card = fit.model_card(MODEL_NAME, parameters)
    text = substitute(text, TOP_INCLUDE, f".include {header}\n{card}", source)
    text = in_mode(text, lp, source)
    text = substitute(text, DUT_LINE, f"NDUT vinp vinm voutp voutm vref vdd 0 pd lp {MODEL_NAME}", source)
    text = text.replace(OPERATING_POINT_INCLUDE, "")
    return substitute(text, ".control\n", f".control\npre_osdi {osdi}\n", source)


def model_deck(source, header, osdi, parameters, old_tran=None, new_tran=None, lp=False):
    text = model_text(source.read_text(), header, osdi, parameters, source, lp)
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


def mode_runs(header, netlist, vdd, lp):
    """The transistor records that the fit of one mode needs, each in that mode's folder."""
    def transistor(text, source):
        return transistor_text(text, header, netlist, source, lp)

    # The fit takes the DC gain from the first point, which must lie below the dominant pole. At
    # ff_hot in lp the loop gain reaches 125 dB and that pole sits near 1 Hz, so these records start at 1 mHz.
    ac = substitute(AC_DECK.read_text(), AC_SWEEP, FIT_SWEEP, AC_DECK)
    runs = [(f"loop_{fit.load_name(cload)}",
             transistor(loaded(ac, cload, f"loop_{fit.load_name(cload)}.txt"), AC_DECK),
             [f"loop_{fit.load_name(cload)}.txt"]) for cload in fit.FIT_LOADS]
    runs += [
        ("step", transistor(settle_text(fit.STEP, "step.txt"), SETTLE_DECK), ["step.txt"]),
        ("stage", stage_deck(header, netlist, vdd, lp), ["stage.txt", "stage_open.txt", "stage_loaded.txt"]),
        ("limit", limit_deck(header, netlist, vdd, lp), ["limit.txt"]),
        ("pair", pair_deck(header, netlist, vdd, lp), ["pair.txt"]),
        ("sweep", sweep_deck(header, netlist, vdd, lp), ["sweep.txt"]),
        ("cm_loop", transistor(cm_loop_text(), CMLOOP_DECK), ["cm_loop.txt"]),
        ("noise_fit", transistor(noise_text(NOISE_FIT, "noise_fit.txt"), NOISE_DECK), ["noise_fit.txt"]),
        ("input", transistor(INPUT_DECK.read_text(), INPUT_DECK), ["input_dm.txt", "input_cm.txt"]),
    ]
    return [(f"{MODE_FOLDERS[lp]}/{name}", text, outputs) for name, text, outputs in runs]


def fit_runs(header, netlist, vdd):
    """The transistor records of both modes and of the bias block that the fit reads, the two steps first."""
    runs = mode_runs(header, netlist, vdd, True) + mode_runs(header, netlist, vdd, False)
    runs.sort(key=lambda entry: not entry[0].endswith("/step"))
    runs.append(("bias_modes", transistor_text(BIAS_DECK.read_text(), header, netlist, BIAS_DECK),
                 ["bias_modes.txt", "bias_lp_wake.txt"]))
    return runs


def fitted(folder, vdd):
    """One parameter set that holds both modes, from the records of fit_runs in folder."""
    normal = fit.fit(Path(folder) / MODE_FOLDERS[False], vdd, False)
    low = fit.fit(Path(folder) / MODE_FOLDERS[True], vdd, True)
    return fit.both_modes(normal, low, fit.fit_bias_records(folder))


def fit_model(folder, header, netlist, vdd):
    """Runs the transistor records of both modes and of the bias block in folder, and returns one
    parameter set that holds both modes."""
    run_all(folder, fit_runs(header, netlist, vdd))
    return fitted(folder, vdd)


# COMPARISONS

def printed(folder, name, figure):
    """A figure that a deck printed as 'name = number' in its log."""
    try:
        return sweeps.figures(folder / f"{name}.log", [figure])[figure]
    except sweeps.SweepError as error:
        raise BenchError(str(error)) from None


def settle_time(path, lp=False):
    time, (vdiff,) = measure.read_wrdata(path, 1)
    edges, window = (fit.LP_EDGES, fit.LP_WINDOW) if lp else (fit.EDGES, fit.WINDOW)
    edges = measure.settle_edges(time, vdiff, edges=list(edges), window=window, step=SETTLE_STEP,
                                 band=BAND, directions=list(fit.DIRECTIONS))
    return max(edge["time"] for edge in edges)


def noise_at(path):
    freq, (density,) = measure.read_wrdata(path, 1, minimum=len(NOISE_POINTS))
    values = {}
    for label, target in NOISE_POINTS.items():
        match = np.flatnonzero(np.isclose(freq, target, rtol=1e-6))
        if len(match) != 1:
            raise BenchError(f"{path.name}: no point at {target:g} Hz")
        values[label] = float(density[match[0]])
    return values


def error_pct(model, transistors):
    if not transistors > 0:
        raise BenchError(f"transistor time {transistors:.3g} s is not positive")
    return abs(model - transistors) / transistors * 100


def wakeup_text(prefix):
    text = WAKEUP_DECK.read_text()
    for case in WAKE_CASES:
        text = substitute(text, f"wrdata wakeup_{case}.txt", f"wrdata {prefix}_{case}.txt", WAKEUP_DECK)
    return text


def mode_text(record):
    return substitute(MODE_DECK.read_text(), "wrdata mode.txt", f"wrdata {record}", MODE_DECK)


def wakeup_times(folder, prefix, lp):
    """Settling time after pd falls in each held case, judged as the wakeup bench judges it."""
    times = {}
    for case in WAKE_CASES:
        time, (ocm, vdiff, current, _) = measure.read_wrdata(folder / f"{prefix}_{case}.txt", 4)
        times[case], _ = measure.wakeup_time(
            time, ocm, vdiff, current, WAKE_START, VREF, OUTPUT_CM_TOLERANCE, WAKE_HELD, VDIFF_TOLERANCE,
            LP_CURRENT if lp else NORMAL_CURRENT, CURRENT_TOLERANCE, BAND, SETTLE_STEP, POWERED_DOWN, DOWN_CURRENT)
    return times


def mode_times(path):
    """Recovery after the lp edge into the mode and after the edge out of it, judged as the mode bench judges them."""
    time, (ocm, vdiff, current) = measure.read_wrdata(path, 3)
    times = {}
    for label, edge, current_after in (("in", LP_EDGE_IN, LP_CURRENT), ("out", LP_EDGE_OUT, NORMAL_CURRENT)):
        times[label], _ = measure.mode_change(time, ocm, vdiff, current, [edge], MODE_WINDOW, WAKE_HELD, SETTLE_STEP,
                                              BAND, VREF, OUTPUT_CM_TOLERANCE, [current_after], CURRENT_TOLERANCE)
    return times


# MACRO

def acquire_name(gain, lp):
    return f"{'lp_' if lp else ''}acquire_g{gain}"


def acquire_text(gain, lp, record):
    """The pga_acquire deck at one gain and mode, its control pins driven from the core supply as the deck drives them."""
    text = ACQUIRE_DECK.read_text()
    text = substitute(text, ".param gain = 1", f".param gain = {gain}", ACQUIRE_DECK)
    text = substitute(text, LP_LINE, f".param lp = {int(lp)}", ACQUIRE_DECK)
    return substitute(text, "wrdata acquire.txt", f"wrdata {record}", ACQUIRE_DECK)


def transistor_acquire(gain, lp, header, netlist):
    name = f"transistor_{acquire_name(gain, lp)}"
    text = acquire_text(gain, lp, f"{name}.txt")
    text = substitute(text, TOP_INCLUDE, transistor_includes(header, netlist), ACQUIRE_DECK)
    text = substitute(text, PGA_INCLUDE, f".include {ROOT}/spice/arudriver_pga.spice", ACQUIRE_DECK)
    return name, text, [f"{name}.txt"]


def model_acquire(gain, lp, header, osdi, parameters, network):
    name = f"model_{acquire_name(gain, lp)}"
    text = acquire_text(gain, lp, f"{name}.txt")
    card = fit.model_card(MODEL_NAME, parameters)
    text = substitute(text, TOP_INCLUDE, f".include {header}\n{card}\n.include {MACRO_MODEL}", ACQUIRE_DECK)
    text = substitute(text, PGA_INCLUDE, "", ACQUIRE_DECK)
    values = " ".join(f"{key}={value:.6g}" for key, value in network.items())
    text = substitute(text, PGA_DUT_LINE,
                      f"XDUT ainp ainm voutp voutm vref vdd 0 pd lp g0 g1 vddd arudriver_pga_model {values}", ACQUIRE_DECK)
    text = substitute(text, ".control\n", f".control\npre_osdi {osdi}\n", ACQUIRE_DECK)
    return name, text, [f"{name}.txt"]


def network_deck(header):
    return f"""arudriver_pga network elements at the corner

.include {header}

* ONE STRING UNIT
VUA ua 0 1.51
VUB ub 0 1.49
XRU ua ub 0 rppd w=7u l=26u
VUC uc 0 dc 1.5 ac 1
XRC uc uc 0 rppd w=7u l=26u

* PHASE-LEAD CAP
VLD ld 0 dc 1.5 ac 1
XCL ld 0 cap_cmim w=10.8u l=43.2u

* TAP GATES, SELECTED
VDD vdd 0 {{vdd}}
VTA ta 0 1.505
VTB tb 0 1.5
XTN ta vdd tb 0 sg13_hv_nmos w=2u l=0.6u
XTP ta 0 tb vdd sg13_hv_pmos w=4u l=0.5u

* THE FOUR GATE PAIRS AT ONE SUMMING NODE, ONE SELECTED
* Their taps are held, so the AC current is that of the gates' own capacitance at the summing node.
VGS gs 0 dc 1.5 ac 1
VGT gt 0 1.5
XGN1 gt vdd gs 0 sg13_hv_nmos w=2u l=0.6u
XGP1 gt 0 gs vdd sg13_hv_pmos w=4u l=0.5u
XGN2 gt 0 gs 0 sg13_hv_nmos w=2u l=0.6u
XGP2 gt vdd gs vdd sg13_hv_pmos w=4u l=0.5u
XGN3 gt 0 gs 0 sg13_hv_nmos w=2u l=0.6u
XGP3 gt vdd gs vdd sg13_hv_pmos w=4u l=0.5u
XGN4 gt 0 gs 0 sg13_hv_nmos w=2u l=0.6u
XGP4 gt vdd gs vdd sg13_hv_pmos w=4u l=0.5u

.control
set num_threads=1
op
let unit_ohm = 0.02 / abs(i(vua))
let tap_ohm = 0.005 / abs(i(vta))
echo "unit_ohm = $&unit_ohm"
echo "tap_ohm = $&tap_ohm"
ac lin 1 {NETWORK_FREQ:g} {NETWORK_FREQ:g}
let unit_ff = abs(imag(i(vuc))) / (2 * pi * {NETWORK_FREQ:g}) * 1e15
let lead_ff = abs(imag(i(vld))) / (2 * pi * {NETWORK_FREQ:g}) * 1e15
let gates_ff = abs(imag(i(vgs))) / (2 * pi * {NETWORK_FREQ:g}) * 1e15
echo "unit_ff = $&unit_ff"
echo "lead_ff = $&lead_ff"
echo "gates_ff = $&gates_ff"
.endc
.end
"""


def cell_lines(netlist, cell):
    lines, inside = [], False
    for line in Path(netlist).read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(words)
    raise BenchError(f"{netlist}: no subcircuit {cell}")


def wire_capacitance(netlist):
    """Wire capacitance of aru_gain's extraction: on each string node, and on each summing node. Every
    capacitor that touches a node counts whole, whatever lies at its other end."""
    lines = cell_lines(netlist, GAIN_CELL)
    strings = {node for words in lines if "rppd" in words for node in words[1:3]} - {"vss"}
    missing = [node for node in SUMMING_NODES if node not in {word for words in lines for word in words[1:-1]}]
    if len(strings) != STRING_UNITS + 2 or missing:
        raise BenchError(f"{netlist}: {GAIN_CELL} has {len(strings)} string nodes, expected {STRING_UNITS + 2}"
                         + (f", and no {', '.join(missing)}" if missing else ""))
    string, summing = 0.0, 0.0
    for words in lines:
        if not words[0].upper().startswith("C"):
            continue
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            raise BenchError(f"{netlist}: cannot read {' '.join(words)!r} in {GAIN_CELL}") from None
        ends = set(words[1:3])
        if ends & strings:
            string += value
        elif ends & set(SUMMING_NODES):
            summing += value
    return {"string": string / STRING_UNITS, "summing": summing / len(SUMMING_NODES)}


def network_values(folder, netlist):
    """The macro model's network parameters: the kit's devices from the network record, each string unit and
    summing node with the wire capacitance of the extraction."""
    wires = wire_capacitance(netlist)
    return {"runit": printed(folder, "network", "unit_ohm"),
            "cunit": printed(folder, "network", "unit_ff") * 1e-15 + wires["string"],
            "clead": printed(folder, "network", "lead_ff") * 1e-15,
            "rtap": printed(folder, "network", "tap_ohm"),
            "csum": printed(folder, "network", "gates_ff") * 1e-15 + wires["summing"]}


def acquire_times(folder, name):
    """Tracking and channel-change times of one acquisition run. A measure that failed keeps an old value
    in ngspice, so each must be seen with its own value in the log."""
    log = (folder / f"{name}.log").read_text(errors="replace")
    for measure_name in ACQUIRE_MEASURES:
        if not re.search(rf"^{measure_name}\s+=\s+[-+0-9.]", log, re.MULTILINE):
            raise BenchError(f"{name}: measure {measure_name} failed, see {folder / f'{name}.log'}")
    return {case: printed(folder, name, f"{case}_us") * 1e-6 for case in ACQUIRE_CASES}


def compare_acquisition(folder):
    """Acquisition of the macro on the transistors and on the macro model, each case at gains 1 and 8 in both
    modes. Each case's error is also given as the worse of the two gains, and the worst of all as one figure."""
    figures = {}
    for lp in (False, True):
        prefix = "lp_" if lp else ""
        for case in ACQUIRE_CASES:
            errors = []
            for gain in ACQUIRE_GAINS:
                label = acquire_name(gain, lp)
                transistor = acquire_times(folder, f"transistor_{label}")[case]
                model = acquire_times(folder, f"model_{label}")[case]
                name = f"{prefix}{case}_g{gain}"
                figures[f"transistor_{name}_us"] = transistor * 1e6
                figures[f"model_{name}_us"] = model * 1e6
                figures[f"{name}_error_pct"] = error_pct(model, transistor)
                errors.append(figures[f"{name}_error_pct"])
            figures[f"{prefix}macro_{case}_error_pct"] = max(errors)
    figures["macro_acquire_error_pct"] = max(figures[f"{prefix}macro_{case}_error_pct"]
                                             for prefix in ("", "lp_") for case in ACQUIRE_CASES)
    return figures


def transistor_runs(header, netlist):
    """The transistors' transient records that the comparisons read, and the network record of the macro
    model. None needs the model, so they run beside the fit's records."""
    def transistor(text, source, lp=False):
        return transistor_text(text, header, netlist, source, lp)

    acquisitions = [transistor_acquire(gain, lp, header, netlist) for lp in (True, False) for gain in ACQUIRE_GAINS]
    return acquisitions + [
        ("network", network_deck(header), []),
        ("lp_settle", transistor(settle_text(SETTLE_STEP, "lp_settle.txt"), SETTLE_DECK, True), ["lp_settle.txt"]),
        ("transistor_lp_wakeup", transistor(wakeup_text("transistor_lp_wakeup"), WAKEUP_DECK, True),
         [f"transistor_lp_wakeup_{case}.txt" for case in WAKE_CASES]),
        ("transistor_wakeup", transistor(wakeup_text("transistor_wakeup"), WAKEUP_DECK),
         [f"transistor_wakeup_{case}.txt" for case in WAKE_CASES]),
        ("transistor_mode", transistor(mode_text("transistor_mode.txt"), MODE_DECK), ["transistor_mode.txt"]),
        ("settle", transistor(settle_text(SETTLE_STEP, "settle.txt"), SETTLE_DECK), ["settle.txt"]),
    ]


def model_runs(header, osdi, parameters, network):
    """The model's transient records on the same decks, and the macro model's acquisitions."""
    def model(text, source, lp=False):
        return model_text(text, header, osdi, parameters, source, lp)

    acquisitions = [model_acquire(gain, lp, header, osdi, parameters, network)
                    for lp in (True, False) for gain in ACQUIRE_GAINS]
    return acquisitions + [
        ("lp_model_settle", model(settle_text(SETTLE_STEP, "lp_model_settle.txt"), SETTLE_DECK, True),
         ["lp_model_settle.txt"]),
        ("model_mode", model(mode_text("model_mode.txt"), MODE_DECK), ["model_mode.txt"]),
        ("model_wakeup", model(wakeup_text("model_wakeup"), WAKEUP_DECK),
         [f"model_wakeup_{case}.txt" for case in WAKE_CASES]),
        ("model_lp_wakeup", model(wakeup_text("model_lp_wakeup"), WAKEUP_DECK, True),
         [f"model_lp_wakeup_{case}.txt" for case in WAKE_CASES]),
        ("model_settle", model(settle_text(SETTLE_STEP, "model_settle.txt"), SETTLE_DECK), ["model_settle.txt"]),
    ]


def compare_modes(folder):
    """Settling in lp, wake-up in both modes and the mode change, on the transistors and on the model,
    from the records of transistor_runs and model_runs."""
    figures = {}

    # SETTLING IN LP
    transistor_time = settle_time(folder / "lp_settle.txt", True)
    model_time = settle_time(folder / "lp_model_settle.txt", True)
    figures["lp_settle_error_pct"] = error_pct(model_time, transistor_time)
    figures["transistor_lp_settle_us"] = transistor_time * 1e6
    figures["model_lp_settle_us"] = model_time * 1e6

    # WAKE-UP, THE WORSE OF THE TWO HELD CASES
    for label, lp in (("wakeup", False), ("lp_wakeup", True)):
        worst = {}
        for kind in ("transistor", "model"):
            times = wakeup_times(folder, f"{kind}_{label}", lp)
            for case, value in times.items():
                figures[f"{kind}_{label}_{case}_us"] = value * 1e6
            worst[kind] = max(times.values())
            figures[f"{kind}_{label}_us"] = worst[kind] * 1e6
        figures[f"{label}_error_pct"] = error_pct(worst["model"], worst["transistor"])

    # MODE CHANGE, EACH EDGE ON ITS OWN
    transistor_times = mode_times(folder / "transistor_mode.txt")
    model_times = mode_times(folder / "model_mode.txt")
    for label in ("in", "out"):
        figures[f"transistor_mode_{label}_us"] = transistor_times[label] * 1e6
        figures[f"model_mode_{label}_us"] = model_times[label] * 1e6
        figures[f"mode_{label}_error_pct"] = error_pct(model_times[label], transistor_times[label])
    return figures


def compare(folder, header, netlist, osdi, parameters, lp=False):
    def transistor(text, source):
        return transistor_text(text, header, netlist, source, lp)

    def model(text, source):
        return model_text(text, header, osdi, parameters, source, lp)

    figures = {}

    # SETTLING ON THE SETTLE BENCH'S OWN STEP, FROM THE RECORDS OF transistor_runs AND model_runs
    transistor_time = settle_time(folder / "settle.txt", lp)
    model_time = settle_time(folder / "model_settle.txt", lp)
    figures["settle_error_pct"] = error_pct(model_time, transistor_time)
    figures["transistor_settle_us"] = transistor_time * 1e6
    figures["model_settle_us"] = model_time * 1e6

    # LOOP GAIN AT LOADS THAT THE FIT NEVER SAW
    ac = AC_DECK.read_text()
    for cload in CHECK_LOADS:
        label = fit.load_name(cload)
        for kind, make in (("transistor", transistor), ("model", model)):
            name = f"{kind}_loop_{label}"
            run(folder, name, make(loaded(without_gain_margin(ac), cload, f"{name}.txt"), AC_DECK), [f"{name}.txt"])
            figures[f"{kind}_pm_deg_{label}"] = printed(folder, name, "pm_deg")
            figures[f"{kind}_ugb_mhz_{label}"] = printed(folder, name, "ugb_mhz")
        figures[f"pm_error_deg_{label}"] = abs(figures[f"model_pm_deg_{label}"] - figures[f"transistor_pm_deg_{label}"])
        figures[f"ugb_error_pct_{label}"] = abs(figures[f"model_ugb_mhz_{label}"] / figures[f"transistor_ugb_mhz_{label}"] - 1) * 100

    # INPUT-REFERRED NOISE AT THE DECADES
    noise = {}
    for kind, make in (("transistor", transistor), ("model", model)):
        name = f"{kind}_noise"
        run(folder, name, make(noise_text(NOISE_CHECK, f"{name}.txt"), NOISE_DECK), [f"{name}.txt"])
        noise[kind] = noise_at(folder / f"{name}.txt")
    run(folder, "model_noise_spectrum", model(noise_text(NOISE_FIT, "model_noise_spectrum.txt"), NOISE_DECK),
        ["model_noise_spectrum.txt"])
    for label in NOISE_POINTS:
        figures[f"transistor_noise_nv_{label}"] = noise["transistor"][label] * 1e9
        figures[f"model_noise_nv_{label}"] = noise["model"][label] * 1e9
        figures[f"noise_error_db_{label}"] = abs(20 * math.log10(noise["model"][label] / noise["transistor"][label]))

    # CM LOOP, READ FROM OUTSIDE FOR BOTH
    follow = FOLLOW_DECK.read_text()
    for kind, make in (("transistor", transistor), ("model", model)):
        name = f"{kind}_cm_follow"
        text = substitute(follow, "wrdata cm_follow.txt", f"wrdata {name}.txt", FOLLOW_DECK)
        run(folder, name, make(text, FOLLOW_DECK), [f"{name}.txt"])
        figures[f"{kind}_cm_pm_deg"] = printed(folder, name, "pm_deg")
    figures["cm_pm_error_deg"] = abs(figures["model_cm_pm_deg"] - figures["transistor_cm_pm_deg"])

    # DISTORTION ON THE MODEL
    run(folder, "model_function",
        model_deck(FUNCTION_DECK, header, osdi, parameters, FUNCTION_TRAN, MODEL_FUNCTION_TRAN, lp), ["function.txt"])
    time, (source, vdiff, ocm) = measure.read_wrdata(folder / "function.txt", 3)
    figures["thd_db"] = measure.harmonic_distortion(time, vdiff, FREQ, PERIODS, HARMONICS)
    figures["model_gain_error_pct"], _ = measure.function_errors(time, source, vdiff, ocm, FREQ, PERIODS, VREF)
    return figures


def main():
    try:
        folder, header, netlist, vdd, lp = environment()
        if lp:
            raise BenchError("the bench fits and compares both modes in one run at lp = 0")
        # The two steps of the fit and the transistors' transient records are the long runs, so they go
        # first and together; the fit's short records fill in beside them.
        fitting = fit_runs(header, netlist, vdd)
        steps = [entry for entry in fitting if entry[0].endswith("/step")]
        run_all(folder, steps + transistor_runs(header, netlist) + [entry for entry in fitting if entry not in steps])
        parameters = fitted(folder, vdd)
        network = network_values(folder, netlist)
        osdi = compile_model(folder)
        run_all(folder, model_runs(header, osdi, parameters, network))
        figures = compare(folder, header, netlist, osdi, parameters)
        figures.update(compare_modes(folder))
        figures.update(compare_acquisition(folder))
    except (BenchError, fit.FitError, measure.MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is undefined", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in network.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
