#!/usr/bin/env python3
"""Parameters of the Verilog-A model of arudriver from the transistor records of one corner."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from measure import MeasureError, read_wrdata  # noqa: E402

# Slew step, another size than the settle bench's 1 V
EDGES = (5e-6, 10e-6)
DIRECTIONS = (1, -1)
WINDOW = 4.9e-6
LP_EDGES = (12e-6, 22e-6)     # the settle deck's edges at lp = 1
LP_WINDOW = 9.9e-6
STEP = 2.0
INPUT_EDGE = 5e-9

# Loop-gain records and the band fitted around the unity-gain frequency
FIT_LOADS = (5e-12, 35e-12)
BAND = (0.1, 6.0)

# Output stage
SWING_MARGIN = 0.35
OUTPUT_COMMON_MODE = 1.5
STAGE_LOAD = 20e3

# Schematic values the model takes as they are
SCHEMATIC = {
    "cc": 2 * 29e-6 * 29e-6 * 1.5e-3,   # two cap_cmim squares of 29 um
    "rsnub": 40e3 / 2,                  # the gp and gn snubbers in parallel
    "csnub": 2 * 10e-6 * 10e-6 * 1.5e-3,
    "rsense": 200e3,
    "csense": 17e-6 * 17e-6 * 1.5e-3,
    "cgate": 17e-6 * 17e-6 * 1.5e-3 / 3,
}

# Noise record: fitted below this frequency, where the 1/f and white parts show
NOISE_TOP = 300e3


class FitError(Exception):
    pass


def crossing(x, y, level, rising=None):
    """First x at which y crosses level, interpolated; rising=None takes either direction."""
    above = y >= level
    for k in range(len(y) - 1):
        if above[k] == above[k + 1]:
            continue
        if rising is True and above[k]:
            continue
        if rising is False and not above[k]:
            continue
        fraction = (level - y[k]) / (y[k + 1] - y[k])
        return float(x[k] + fraction * (x[k + 1] - x[k]))
    return None


def log_crossing(freq, y, level, rising=None):
    value = crossing(np.log10(freq), y, level, rising)
    return None if value is None else 10 ** value


def complex_loop(mag_db, phase_deg):
    return 10 ** (np.asarray(mag_db) / 20) * np.exp(1j * np.radians(phase_deg))


def margins(freq, loop):
    """Unity-gain frequency and phase margin. The phase at the crossing is taken between -360 and 0 deg,
    since a loop whose DC gain is negative starts near -180 deg and np.angle may put that at +180."""
    mag_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    ugb = log_crossing(freq, mag_db, 0, rising=False)
    if ugb is None:
        raise FitError("loop gain never falls through 0 dB")
    crossing_phase = float(np.interp(math.log10(ugb), np.log10(freq), phase))
    return ugb, 180 + (crossing_phase + 360) % 360 - 360


# SMALL-SIGNAL MODEL
# The same equations as model/arudriver.va for one side, with a unit current into the
# cascode source. The result is the output voltage over that current.

def side_impedance(freq, cload, p, common_mode=False):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    sense = 1 / p["rsense"] + s * p["csense"]
    if common_mode:
        # Both sides move together, so the sense node follows and only the gate charges.
        sense = sense * s * p["cgate"] / (2 * sense + s * p["cgate"])
    output = p["go"] + s * (cload + p["co"]) + sense
    first = p["g1"] + s * p["c1"] + 1 / (p["rsnub"] + 1 / (s * p["csnub"]))
    cascode = p["gmc"] + s * (p["cs"] + p["cc"])
    miller = s * p["cc"]
    # Node equations in vc, vx, vo:
    #   cascode vc - miller vo = 1;  -gmc vc + first vx = 0;  -miller vc + gm2 vx + (output + miller) vo = 0
    numerator = miller * first - p["gmc"] * p["gm2"]
    return numerator / (cascode * first * (output + miller) - miller * numerator)


def loop_gain(freq, cload, p):
    """Differential loop gain, vout over vin, as the ac bench measures it."""
    return -p["gm1"] * side_impedance(freq, cload, p)


def cm_loop_gain(freq, cload, p):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    sense = 1 / p["rsense"] + s * p["csense"]
    beta = 2 * sense / (2 * sense + s * p["cgate"])
    mirror = 1 / (1 + 1j * np.asarray(freq) / p["cm_pole"])
    return -p["cm_gm"] * beta * mirror * side_impedance(freq, cload, p, common_mode=True)


# LOOP GAIN AT TWO LOADS

LOOP_FITTED = ("gm1", "c1", "gmc", "cs", "co")
LOOP_START = {"gm1": 80e-6, "c1": 0.2e-12, "gmc": 300e-6, "cs": 1e-12, "co": 0.5e-12}
LOOP_BOUNDS = {"gm1": (1e-6, 1e-3), "c1": (1e-15, 20e-12), "gmc": (1e-6, 0.1), "cs": (1e-15, 20e-12),
               "co": (1e-15, 20e-12)}


def fit_loop(records, fixed):
    """records: {load: (freq, mag_db, phase_deg)}. fixed holds gm2, go and the schematic values."""
    if len(records) < 2:
        raise FitError("the loop fit needs records at two loads")
    # A loop whose phase starts near -180 deg has a negative DC gain: the first-stage conductance is
    # negative, as the transistors' is at ff_hot in lp. Both records must agree on the sign, but g1 takes
    # its magnitude (see below).
    prepared = []
    signs = []
    for cload, (freq, mag_db, phase_deg) in sorted(records.items()):
        if len(freq) < 8 or freq[0] <= 0:
            raise FitError(f"loop record at {cload * 1e12:.3g} pF too short or without a positive frequency axis")
        if abs(phase_deg[0]) <= 45:
            signs.append(1.0)
        elif abs(abs(phase_deg[0]) - 180) <= 45:
            signs.append(-1.0)
        else:
            raise FitError(f"loop phase {phase_deg[0]:.1f} deg at {freq[0]:.3g} Hz, neither near 0 nor near -180 deg")
        loop = complex_loop(mag_db, phase_deg)
        ugb, pm = margins(freq, loop)
        keep = (freq >= BAND[0] * ugb) & (freq <= BAND[1] * ugb)
        if np.count_nonzero(keep) < 8:
            raise FitError(f"loop record at {cload * 1e12:.3g} pF has too few points around {ugb:.3g} Hz")
        prepared.append((cload, freq[keep], loop[keep], ugb, pm, float(mag_db[0])))
    if len(set(signs)) != 1:
        raise FitError("the loop records disagree on the sign of the DC gain")

    def parameters(values):
        p = dict(fixed)
        p.update(zip(LOOP_FITTED, np.exp(values)))
        p.setdefault("g1", 1e-12)
        return p

    def residual(values):
        p = parameters(values)
        errors = [np.log(loop_gain(freq, cload, p) / loop) for cload, freq, loop, *_ in prepared]
        return np.concatenate([np.concatenate([e.real, e.imag]) for e in errors])

    start = dict(LOOP_START)
    start["gm1"] = 2 * np.pi * prepared[0][3] * fixed["cc"]
    lower = np.log([LOOP_BOUNDS[name][0] for name in LOOP_FITTED])
    upper = np.log([LOOP_BOUNDS[name][1] for name in LOOP_FITTED])
    solution = least_squares(residual, np.clip(np.log([start[name] for name in LOOP_FITTED]), lower, upper),
                             bounds=(lower, upper), max_nfev=4000)
    if not solution.success:
        raise FitError(f"loop fit did not converge: {solution.message}")
    result = {name: float(value) for name, value in zip(LOOP_FITTED, np.exp(solution.x))}

    # DC gain from the lightest load's first point, which lies far below the dominant pole's
    # effect only in gain, so the first-stage conductance is solved for it directly.
    p = parameters(solution.x)
    cload, freq, _, ugb, pm, _ = prepared[0]
    freq_all, mag_all, _ = records[cload]
    target = 10 ** (mag_all[0] / 20)
    g1 = 1e-9
    for _ in range(60):
        p["g1"] = g1
        got = abs(loop_gain(freq_all[:1], cload, p))[0]
        g1 *= got / target
    # A negative g1 gives the model a second DC solution with the outputs latched beyond the rails, and an
    # operating point can land on it, as the macro model's did at ff_hot in lp. The sign shows only below
    # the dominant pole, near 1 Hz at worst, so g1 is kept positive.
    result["g1"] = g1
    result["gain_db"] = float(20 * math.log10(abs(loop_gain([1e-3], cload, p))[0]))
    result["measured_ugb"] = ugb
    result["measured_pm"] = pm
    return result


# COMMON-MODE LOOP

def fit_cm(freq, mag_db, phase_deg, p, cload=5e-12):
    """Mirror pole and error gain that give the cmloop bench's crossing and its phase there."""
    loop = complex_loop(mag_db, phase_deg)
    ucm, pm = margins(freq, loop)
    target = pm - 180

    def phase_at(pole):
        q = dict(p, cm_gm=1.0, cm_pole=pole)
        return math.degrees(np.unwrap(np.angle(cm_loop_gain([1.0, ucm], cload, q)))[1])

    low, high = math.log(0.3 * ucm), math.log(1e4 * ucm)
    if phase_at(math.exp(high)) < target:
        pole = math.exp(high)   # the rest of the loop already lags as much as the bench shows
    elif phase_at(math.exp(low)) > target:
        raise FitError(f"CM loop lags {-target:.1f} deg at {ucm:.3g} Hz, more than a mirror pole can give")
    else:
        for _ in range(80):
            middle = 0.5 * (low + high)
            if phase_at(math.exp(middle)) > target:
                high = middle
            else:
                low = middle
        pole = math.exp(0.5 * (low + high))
    q = dict(p, cm_gm=1.0, cm_pole=pole)
    gain = 1 / abs(cm_loop_gain([ucm], cload, q))[0]
    return {"cm_gm": float(gain), "cm_pole": float(pole), "measured_ucm": ucm, "measured_cm_pm": pm}


# LARGE STEP

def fit_step(time, vdiff, edges=EDGES, directions=DIRECTIONS, window=WINDOW, step=STEP):
    rates, jumps, taus = [], [], []
    for start, sign in zip(edges, directions):
        keep = (time >= start) & (time <= start + window)
        if np.count_nonzero(keep) < 16:
            raise FitError(f"edge at {start * 1e6:.4g} us: too few samples")
        t = time[keep] - start
        v = vdiff[keep]
        before = float(np.interp(start, time, vdiff))
        final = float(v[t >= 0.95 * window].mean())
        change = final - before
        if abs(change - sign * step) > 0.2 * step:
            raise FitError(f"edge at {start * 1e6:.4g} us: output moved {change:+.4g} V, expected {sign * step:+.4g} V")
        progress = (v - before) / change

        # slewing line between 30 and 70 % of the step
        t30 = crossing(t, progress, 0.3, rising=True)
        t70 = crossing(t, progress, 0.7, rising=True)
        if t30 is None or t70 is None or t70 <= t30:
            raise FitError(f"edge at {start * 1e6:.4g} us: no slewing seen")
        slope = 0.4 / (t70 - t30)
        rates.append(slope * abs(change))

        # The line meets the edge above zero by the step that the cascode cut-off adds.
        intercept = max(0.3 - slope * t30, 0.0)
        jumps.append(intercept * abs(change))
        if intercept > 0:
            t_half = crossing(t, progress - slope * t, 0.5 * intercept, rising=True)
            if t_half is None:
                raise FitError(f"edge at {start * 1e6:.4g} us: output jump not resolved")
            taus.append(max(t_half - 0.5 * INPUT_EDGE, INPUT_EDGE) / math.log(2))

    return {
        "slew_rate": float(np.mean(rates)),
        "jump": float(np.mean(jumps)) / 2,
        "jump_tau": float(np.mean(taus)) if taus else INPUT_EDGE,
    }


def tail_capacitance(jump, cc, step=STEP):
    """The tail charge that gives one side's output jump: the tail moves by half the step."""
    return jump * cc / (0.5 * step)


# OUTPUT STAGE

def fit_stage(out, current, vdd, center=OUTPUT_COMMON_MODE, margin=SWING_MARGIN):
    """Cubic term of the current that the output stage draws from the first stage.

    The bench's copies of the fold branches neither balance exactly nor have the fold's
    output resistance, so only the cubic term is taken. A cubic that would raise the gain
    towards the rails is taken as zero, because the model's DC transfer must stay monotonic.
    """
    keep = (out >= margin) & (out <= vdd - margin)
    if np.count_nonzero(keep) < 8:
        raise FitError("output stage sweep has too few points inside the swing range")
    if not out[keep].min() < center < out[keep].max():
        raise FitError(f"output stage sweep does not pass {center} V")
    deviation = out[keep] - center
    basis = np.column_stack([np.ones_like(deviation), deviation, deviation ** 2, deviation ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, current[keep], rcond=None)
    return {"stage_cubic": max(-float(coefficients[3]), 0.0)}


def fit_stage_small_signal(open_out, open_gate, loaded_out, loaded_gate, vdd, load=STAGE_LOAD):
    """gm2 from the gate's move when the stage drives a load, go from the gate's move with the output."""
    if len(open_out) != len(loaded_out) or not np.allclose(open_out, loaded_out, atol=1e-4):
        raise FitError("output stage sweeps with and without the load do not share their output points")
    current = (loaded_out - vdd / 2) / load
    if np.ptp(current) <= 0:
        raise FitError("output stage load sweep has no range")
    gm2 = -1 / float(np.polyfit(current, loaded_gate - open_gate, 1)[0])
    go = -gm2 * float(np.polyfit(open_out, open_gate, 1)[0])
    if not gm2 > 0 or not go > 0:
        raise FitError(f"output stage gm2 {gm2:.3g} S and go {go:.3g} S must be positive")
    return {"gm2": gm2, "go": go}


def fit_limits(vforce, iforce, vdd, margin=SWING_MARGIN):
    """Largest source and sink currents with one output held at each swing end in unity feedback."""
    low = np.isclose(vforce, margin, atol=1e-3)
    high = np.isclose(vforce, vdd - margin, atol=1e-3)
    if not low.any() or not high.any():
        raise FitError(f"current limit record lacks the swing ends {margin} and {vdd - margin:.3g} V")
    # ngspice gives the current that enters the forcing source at its positive node.
    isource = float(iforce[low][0])
    isink = -float(iforce[high][0])
    if not isource > 0 or not isink > 0:
        raise FitError(f"output current limits {isource:.3g} and {isink:.3g} A must be positive")
    return {"isource": isource, "isink": isink}


# INPUT PAIR

PAIR_RANGE = 3.0   # normalised input over which the pair's transfer is fitted


def shaped_tanh(x, shape):
    """The model's pair transfer: a tanh whose argument grows by the factor shape at large x."""
    return np.tanh(x * (1 + (shape - 1) * x * x / (1 + x * x)))


def fit_pair(vd, steered):
    """Shape of the pair's DC transfer against a tanh of the same slope and limit.

    With x the input normalised by its slope at rest and u the current normalised by its
    limit, the shape is fitted over the whole steering range, because the step response
    turns from slewing into linear settling where the pair leaves its tanh.
    """
    if not vd.min() < 0 < vd.max():
        raise FitError("pair sweep does not pass through zero")
    current = steered - float(np.interp(0.0, vd, steered))
    limit = 0.5 * (float(current.max()) - float(current.min()))
    if not limit > 0:
        raise FitError("pair sweep shows no steering")
    u = current / limit
    near = np.argsort(np.abs(vd))[:3]
    slope = float(np.polyfit(vd[near], u[near], 1)[0])
    if slope == 0:
        raise FitError("pair sweep has no slope at rest")
    x = slope * vd
    u = u * np.sign(slope)
    x = np.abs(x) * np.sign(vd)
    keep = np.abs(x) <= PAIR_RANGE
    if np.count_nonzero(keep) < 8 or np.abs(x[keep]).max() < 0.9 * PAIR_RANGE:
        raise FitError(f"pair sweep does not reach {PAIR_RANGE} times its linear range")
    result = minimize_scalar(lambda shape: float(np.sum((shaped_tanh(x[keep], shape) - u[keep]) ** 2)),
                             bounds=(0.2, 5.0), method="bounded")
    if not result.success:
        raise FitError(f"pair shape fit did not converge: {result.message}")
    return {"pair_shape": float(result.x), "pair_limit": limit}


# WHOLE AMPLIFIER DC TRANSFER

def fit_swing(control, voutp, voutm, supply, vdd):
    if control[0] >= 0 or control[-1] <= 0:
        raise FitError("amplifier sweep does not pass through zero")
    lowest = min(float(voutp.min()), float(voutm.min()))
    highest = max(float(voutp.max()), float(voutm.max()))
    if not 0 <= lowest < highest <= vdd:
        raise FitError(f"amplifier sweep outputs {lowest:.3g} to {highest:.3g} V lie outside the supply")
    idd = float(np.interp(0.0, control, supply))
    if idd <= 0:
        raise FitError(f"supply current {idd:.3g} A at rest")
    return {"swing_low": lowest, "swing_high": vdd - highest, "idd": idd}


# NOISE AND INPUTS

def fit_noise(freq, density, top=NOISE_TOP):
    """White density and 1/f corner of the input-referred noise, density in V/rtHz."""
    keep = (freq > 0) & (freq <= top) & np.isfinite(density) & (density > 0)
    if np.count_nonzero(keep) < 6:
        raise FitError("noise record has too few points")
    f, psd = freq[keep], density[keep] ** 2
    basis = np.column_stack([1 / psd, 1 / (psd * f)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(psd), rcond=None)
    if not white > 0:
        raise FitError("noise record shows no white floor")
    flicker = max(float(flicker), 0.0)
    return {"noise_white": math.sqrt(white), "noise_corner": flicker / white}


def fit_inputs(freq, c_differential_mode, c_common_mode, at=100e3):
    """cin from the common-mode drive, cdiff from the differential one (cin + 2 cdiff)."""
    if not freq.min() <= at <= freq.max():
        raise FitError(f"input record does not reach {at:.3g} Hz")
    dm = float(np.interp(at, freq, c_differential_mode))
    cm = float(np.interp(at, freq, c_common_mode))
    if not dm > 0 or not cm > 0:
        raise FitError(f"input capacitances {dm:.3g} and {cm:.3g} F must be positive")
    return {"cin": cm, "cdiff": max(0.5 * (dm - cm), 0.0)}


# BIAS DYNAMICS
# The bias block alone (bench/bias_modes.sp), read on copies of the devices that its lines drive:
# pd falls at 10 us, then lp rises at 25 us and falls at 40 us; a second run wakes into lp.
BIAS_WAKE = 10e-6
BIAS_INTO_LP = 25e-6
BIAS_OUT_OF_LP = 40e-6
BIAS_LEVEL_SPAN = 1e-6      # the stretch before an edge that gives the level there


def level_before(time, values, edge, span=BIAS_LEVEL_SPAN):
    keep = (time >= edge - span) & (time < edge)
    if np.count_nonzero(keep) < 4:
        raise FitError(f"bias record has too few points before {edge * 1e6:.4g} us")
    return float(values[keep].mean())


def first_after(time, progress, start, level):
    keep = time >= start
    instant = crossing(time[keep], progress[keep], level, rising=True)
    if instant is None:
        raise FitError(f"bias never passes {level:.0%} of its move after {start * 1e6:.4g} us")
    return instant - start


def bias_share(source, sink, source_normal, sink_normal):
    """Bias current in normal-mode units, the lesser of the two copies' currents over their normal values,
    because the amplifier runs only once both its sources and its sinks do."""
    return np.minimum(source / source_normal, sink / sink_normal)


def last_rise(time, progress, start, end, level):
    """Time after start of the last upward crossing of level before the peak between start and end, so
    that a glitch at the pd edge is passed over."""
    keep = (time >= start) & (time < end)
    time, progress = time[keep], progress[keep]
    peak = int(np.argmax(progress))
    below = np.flatnonzero(progress[:peak + 1] < level)
    if progress[peak] < level or not len(below):
        raise FitError(f"bias record never rises through {level:.3g} of its rest current after {start * 1e6:.4g} us")
    k = below[-1]
    return float(time[k] + (level - progress[k]) * (time[k + 1] - time[k]) / (progress[k + 1] - progress[k])) - start


def fit_bias(time, source, sink, wake_time, wake_source, wake_sink):
    """Time constants of the model's bias state. Each edge of the first run gives two marks of a delayed
    exponential, and the wake into lp gives the switch gate's head start."""
    source_normal = level_before(time, source, BIAS_INTO_LP)
    sink_normal = level_before(time, sink, BIAS_INTO_LP)
    if not source_normal > 0 or not sink_normal > 0:
        raise FitError(f"bias copies carry {source_normal:.3g} and {sink_normal:.3g} A in the normal mode")
    share = bias_share(source, sink, source_normal, sink_normal)
    for copy, normal in ((source, source_normal), (sink, sink_normal)):
        if abs(level_before(time, copy, BIAS_WAKE)) > 0.01 * normal:
            raise FitError("bias runs in power-down")
    ratio = level_before(time, share, BIAS_OUT_OF_LP)
    if not 0.05 < ratio < 0.9:
        raise FitError(f"lp leaves the bias at {ratio:.3g} of its normal current")
    if abs(float(share[-1]) - 1) > 0.02:
        raise FitError(f"bias ends at {float(share[-1]):.3g} of its normal current after lp falls")

    # wake-up: 10 and 90 % of the way up
    t10 = first_after(time, share, BIAS_WAKE, 0.1)
    t90 = first_after(time, share, BIAS_WAKE, 0.9)
    wake_tau = max((t90 - t10) / math.log(9), 1e-9)
    wake_delay = max(t10 - wake_tau * math.log(10 / 9), 1e-9)

    # start-up surge: an exponential of the same peak and the same area above the normal bias, starting
    # where the record passes half its peak on the way up
    awake = (time >= BIAS_WAKE) & (time < BIAS_INTO_LP)
    surge_gain = max(float(share[awake].max()) - 1, 0.0)
    surge_area = float(np.trapezoid(np.clip(share[awake] - 1, 0, None), time[awake]))
    surge_tau = surge_area / surge_gain if surge_gain > 0.01 else 1e-9
    surge_delay = wake_delay
    if surge_gain <= 0.01:
        surge_gain, surge_area = 0.0, 0.0
    else:
        surge_delay = max(last_rise(time, share, BIAS_WAKE, BIAS_INTO_LP, 1 + surge_gain / 2), wake_delay)

    # into lp: the gate charges for lp_delay, then the bias falls; 50 and 90 % of the way down
    falling = (1 - share) / (1 - ratio)
    t50 = first_after(time, falling, BIAS_INTO_LP, 0.5)
    t90 = first_after(time, falling, BIAS_INTO_LP, 0.9)
    mode_fall_tau = max((t90 - t50) / math.log(5), 1e-9)
    lp_delay = t50 - math.log(2) * mode_fall_tau
    if not lp_delay > 0:
        raise FitError("bias falls into lp without the switch gate's delay")

    # out of lp: no delay, one time constant for the 50 and 90 % marks
    rising = (share - ratio) / (1 - ratio)
    t50 = first_after(time, rising, BIAS_OUT_OF_LP, 0.5)
    t90 = first_after(time, rising, BIAS_OUT_OF_LP, 0.9)
    mode_rise_tau = (math.log(2) * t50 + math.log(10) * t90) / (math.log(2) ** 2 + math.log(10) ** 2)

    # Woken into lp, the bias runs at the normal current until the switch opens, and the gate charges
    # as fast as the bias runs. What the surge does not explain of its early opening is the gate's
    # head start, charged in power-down.
    wake_share = bias_share(wake_source, wake_sink, source_normal, sink_normal)
    if abs(float(wake_share[-1]) - ratio) > 0.2 * ratio:
        raise FitError(f"bias woken into lp ends at {float(wake_share[-1]):.3g}, {ratio:.3g} expected")
    up = BIAS_WAKE + first_after(wake_time, wake_share, BIAS_WAKE, 0.9)
    falling = (1 - wake_share) / (1 - ratio)
    t50 = up - BIAS_WAKE + first_after(wake_time, falling, up, 0.5)
    charging = t50 - wake_delay - math.log(2) * mode_fall_tau + surge_area
    head_start = min(max(2 - math.exp(charging * math.log(2) / lp_delay), 0.0), 0.95)

    return {"wake_delay": wake_delay, "wake_tau": wake_tau, "surge_gain": surge_gain, "surge_tau": surge_tau,
            "surge_delay": surge_delay,
            "lp_delay": lp_delay, "lp_head_start": head_start,
            "mode_fall_tau": mode_fall_tau, "mode_rise_tau": mode_rise_tau, "lp_ratio": ratio}


def fit_cascode(time, cascode, wake_delay):
    """Delay and time constant of the NMOS cascode gate, which comes up after the bias. The copies sit
    on a fixed source, so they overshoot far past their rest current, and only the start of the rise,
    10 and 50 % of the rest current, is read."""
    normal = level_before(time, cascode, BIAS_INTO_LP)
    if not normal > 0:
        raise FitError(f"cascode copies carry {normal:.3g} A in the normal mode")
    if abs(level_before(time, cascode, BIAS_WAKE)) > 0.01 * normal:
        raise FitError("cascode copies conduct in power-down")
    t10 = last_rise(time, cascode / normal, BIAS_WAKE, BIAS_INTO_LP, 0.1)
    t50 = last_rise(time, cascode / normal, BIAS_WAKE, BIAS_INTO_LP, 0.5)
    cascode_tau = max((t50 - t10) / math.log(1.8), 1e-9)
    cascode_delay = max(t10 - cascode_tau * math.log(10 / 9), wake_delay)
    return {"cascode_delay": cascode_delay, "cascode_tau": cascode_tau}


def fit_bias_records(folder):
    time, (source, sink, cascode) = read(folder, "bias_modes.txt", 3)
    wake_time, (wake_source, wake_sink) = read(folder, "bias_lp_wake.txt", 2)
    bias = fit_bias(time, source, sink, wake_time, wake_source, wake_sink)
    bias.update(fit_cascode(time, cascode, bias["wake_delay"]))
    return bias


# ALL RECORDS

def read(folder, name, count, minimum=16):
    try:
        return read_wrdata(Path(folder) / name, count, minimum)
    except MeasureError as error:
        raise FitError(str(error)) from None


def load_name(cload):
    return f"{cload * 1e12:g}p"


def fit(folder, vdd, lp=False):
    folder = Path(folder)
    parameters = dict(SCHEMATIC)

    # output stage alone
    _, (out, drive) = read(folder, "stage.txt", 2)
    parameters.update(fit_stage(out, drive, vdd))
    _, (open_out, open_gate) = read(folder, "stage_open.txt", 2)
    _, (loaded_out, loaded_gate) = read(folder, "stage_loaded.txt", 2)
    parameters.update(fit_stage_small_signal(open_out, open_gate, loaded_out, loaded_gate, vdd))
    vforce, (iforce,) = read(folder, "limit.txt", 1, minimum=2)
    parameters.update(fit_limits(vforce, iforce, vdd))

    # loop gain at two loads, then the CM loop on the same small-signal model
    records = {}
    for cload in FIT_LOADS:
        freq, (mag_db, phase_deg) = read(folder, f"loop_{load_name(cload)}.txt", 2)
        records[cload] = (freq, mag_db, phase_deg)
    parameters.update(fit_loop(records, parameters))
    freq, (mag_db, phase_deg) = read(folder, "cm_loop.txt", 2)
    parameters.update(fit_cm(freq, mag_db, phase_deg, parameters))

    # large signal, noise and inputs
    time, (vdiff,) = read(folder, "step.txt", 1)
    parameters.update(fit_step(time, vdiff, LP_EDGES, DIRECTIONS, LP_WINDOW) if lp else fit_step(time, vdiff))
    parameters["ctail"] = tail_capacitance(parameters["jump"], parameters["cc"])
    control, (voutp, voutm, supply) = read(folder, "sweep.txt", 3)
    parameters.update(fit_swing(control, voutp, voutm, supply, vdd))
    vd, (steered,) = read(folder, "pair.txt", 1)
    parameters.update(fit_pair(vd, steered))
    freq, (density,) = read(folder, "noise_fit.txt", 1)
    parameters.update(fit_noise(freq, density))
    freq, (c_dm,) = read(folder, "input_dm.txt", 1)
    _, (c_cm,) = read(folder, "input_cm.txt", 1)
    parameters.update(fit_inputs(freq, c_dm, c_cm))

    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"{name} is undefined")
    return parameters


# Only these go on the model card; the rest are printed for the record.
MODEL_PARAMETERS = ("gm1", "slew_rate", "pair_shape", "cin", "cdiff", "gmc", "cs", "g1", "c1", "rsnub", "csnub", "cc",
                    "ctail", "gm2", "go", "co", "isource", "isink", "stage_cubic", "swing_low",
                    "swing_high", "rsense", "csense", "cgate", "cm_gm", "cm_pole", "noise_white",
                    "noise_corner", "idd")


# Every fitted parameter has an lp twin on the card; the schematic values serve both modes.
LP_PARAMETERS = tuple(name for name in MODEL_PARAMETERS if name not in SCHEMATIC)
BIAS_PARAMETERS = ("wake_delay", "wake_tau", "surge_gain", "surge_tau", "lp_delay", "lp_head_start", "mode_fall_tau", "mode_rise_tau",
                   "lp_ratio", "surge_delay", "cascode_delay", "cascode_tau")


def both_modes(normal, low, bias):
    """One parameter set for the card: the normal fit, the lp fit's values as twins and the bias dynamics."""
    parameters = dict(normal)
    parameters.update({f"{name}_lp": low[name] for name in LP_PARAMETERS})
    parameters.update({name: bias[name] for name in BIAS_PARAMETERS})
    return parameters


def model_card(name, parameters):
    keys = [*MODEL_PARAMETERS, *(f"{key}_lp" for key in LP_PARAMETERS), *BIAS_PARAMETERS]
    values = " ".join(f"{key}={parameters[key]:.6g}" for key in keys if key in parameters)
    missing = [key for key in MODEL_PARAMETERS if key not in parameters]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    return f".model {name} arudriver {values}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder holding the transistor records of one corner")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        parameters = fit(args.folder, args.vdd)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
