#!/usr/bin/env python3
"""Parameters of the Verilog-A model of arudriver from the transistor records of one corner."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from measure import MeasureError, read_wrdata  # noqa: E402

# Settle bench conditions
EDGES = (12e-6, 17e-6)
DIRECTIONS = (1, -1)
WINDOW = 4.9e-6
STEP = 1.0
INPUT_EDGE = 5e-9

# Output stage sweep
SWING_MARGIN = 0.35
OUTPUT_COMMON_MODE = 1.5

# Not fitted: the CM loop runs at a fixed fraction of the differential bandwidth.
CM_RATIO = 0.25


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


# LOOP GAIN

def fit_loop(freq, mag_db, phase_deg):
    if len(freq) < 8 or freq[0] <= 0:
        raise FitError("loop record too short or without a positive frequency axis")
    if phase_deg[0] < -45:
        raise FitError(f"loop phase already {phase_deg[0]:.1f} deg at {freq[0]:.3g} Hz")

    # dominant pole and DC gain
    pole1 = log_crossing(freq, phase_deg, -45, rising=False)
    if pole1 is None:
        raise FitError("loop phase never reaches -45 deg")
    gain = 10 ** (mag_db[0] / 20) * math.hypot(1, freq[0] / pole1)

    # unity gain and the output pole pair
    ugb = log_crossing(freq, mag_db, 0, rising=False)
    if ugb is None:
        raise FitError("loop gain never falls through 0 dB")
    phase_ugb = float(np.interp(math.log10(ugb), np.log10(freq), phase_deg))
    f180 = log_crossing(freq, phase_deg, -180, rising=False)
    if f180 is None or f180 <= ugb:
        raise FitError("loop phase does not reach -180 deg above the unity-gain frequency")

    # The pair lags 90 deg at its own frequency, where the dominant pole adds almost exactly 90.
    pole_freq = f180
    lag = -phase_ugb - math.degrees(math.atan(ugb / pole1))
    x = ugb / pole_freq
    if not 0 < lag < 90:
        raise FitError(f"pole pair lag {lag:.2f} deg at the unity-gain frequency is out of range")
    q = x / ((1 - x * x) * math.tan(math.radians(lag)))

    # The model's integrator crosses unity where the pair's gain is not quite 1.
    pair_gain = 1 / math.hypot(1 - x * x, x / q)
    return {
        "gain_db": 20 * math.log10(gain),
        "ugb": ugb / pair_gain,
        "pole_freq": pole_freq,
        "pole_q": q,
        "measured_ugb": ugb,
        "measured_pm": 180 + phase_ugb,
    }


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


# OUTPUT STAGE DC TRANSFER

def fit_stage(out, current, vdd, center=OUTPUT_COMMON_MODE, margin=SWING_MARGIN):
    """Cubic term of the current that the output stage draws from the first stage.

    The bench's copies of the fold branches neither balance exactly nor have the fold's
    output resistance, so only the cubic term is taken; the linear one comes from the loop gain.
    A cubic that would raise the gain towards the rails is taken as zero, because the model's
    DC transfer must stay monotonic.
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


# ALL RECORDS

def fit(folder, vdd):
    folder = Path(folder)
    try:
        freq, (mag_db, phase_deg) = read_wrdata(folder / "loop.txt", 2)
        step_time, (vdiff,) = read_wrdata(folder / "step.txt", 1)
        _, (out, drive) = read_wrdata(folder / "stage.txt", 2)
        control, (voutp, voutm, supply) = read_wrdata(folder / "sweep.txt", 3)
    except MeasureError as error:
        raise FitError(str(error)) from None

    parameters = {}
    parameters.update(fit_loop(freq, mag_db, phase_deg))
    parameters.update(fit_step(step_time, vdiff))
    parameters.update(fit_stage(out, drive, vdd))
    parameters.update(fit_swing(control, voutp, voutm, supply, vdd))
    parameters["cm_ugb"] = CM_RATIO * parameters["ugb"]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"{name} is undefined")
    return parameters


# Only these go on the model card; the rest are printed for the record.
MODEL_PARAMETERS = ("gain_db", "ugb", "slew_rate", "pole_freq", "pole_q", "jump", "jump_tau",
                    "stage_cubic", "swing_low", "swing_high", "cm_ugb", "idd")


def model_card(name, parameters):
    values = " ".join(f"{key}={parameters[key]:.6g}" for key in MODEL_PARAMETERS)
    return f".model {name} arudriver {values}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder holding loop.txt, step.txt, stage.txt and sweep.txt")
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
