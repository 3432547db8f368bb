#!/usr/bin/env python3
"""Reduces the transient decks' wrdata files to sign-off figures."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_ROWS = 16
FINAL_FRACTION = 0.05
STEP_TOLERANCE = 0.2
MIN_POINTS_PER_PERIOD = 64
MIN_SOURCE_V = 1e-3


class MeasureError(Exception):
    pass


def read_wrdata(path, count, minimum=MIN_ROWS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty")

    columns = 2 * count
    for number, row in enumerate(rows, 1):
        if len(row) != columns:
            raise MeasureError(f"{path}: row {number} has {len(row)} columns, expected {columns}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: not numeric ({error})") from None

    if len(data) < minimum:
        raise MeasureError(f"{path}: {len(data)} rows, at least {minimum} needed")
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if not (data[:, 0::2] == time[:, None]).all():
        raise MeasureError(f"{path}: time columns differ")
    if not (np.diff(time) > 0).all():
        raise MeasureError(f"{path}: time not strictly increasing")
    return time, [data[:, k] for k in range(1, columns, 2)]


def last_exit(time, signal, center, half_width):
    """Returns the instant the signal comes back into center +/- half_width for good, or None if it never leaves."""
    deviation = signal - center
    outside = np.flatnonzero(np.abs(deviation) > half_width)
    if len(outside) == 0:
        return None
    last = outside[-1]
    if last == len(signal) - 1:
        raise MeasureError(f"still outside the +/-{half_width:.3g} band at {time[-1] * 1e6:.4g} us")

    # crossing of the band edge on the side the signal left from
    edge = math.copysign(half_width, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def final_value(time, signal, begin, end):
    keep = (time >= end - FINAL_FRACTION * (end - begin)) & (time <= end)
    if not keep.any():
        raise MeasureError(f"no samples in the last {FINAL_FRACTION:.0%} before {end * 1e6:.4g} us")
    return float(signal[keep].mean())


def uniform_window(time, signals, begin, periods):
    count = np.count_nonzero(time >= begin)
    points = periods * max(MIN_POINTS_PER_PERIOD, math.ceil(count / periods))
    grid = begin + (time[-1] - begin) * np.arange(points) / points
    return [np.interp(grid, time, signal) for signal in signals]


def last_periods(time, freq, periods):
    # A record of exactly the asked periods may start a rounding error after the window does, so allow a millionth of a period.
    begin = time[-1] - periods / freq
    if begin < time[0] - 1e-6 / freq:
        raise MeasureError(f"record of {(time[-1] - time[0]) * freq:.3g} periods, {periods} needed")
    return begin


def fundamental(time, signal, freq, periods):
    """Complex amplitude at freq over the last whole periods of the record."""
    (uniform,) = uniform_window(time, [signal], last_periods(time, freq, periods), periods)
    phase = np.exp(-2j * np.pi * periods * np.arange(len(uniform)) / len(uniform))
    return complex(2 * np.mean(uniform * phase))


# SETTLING

def settle_edges(time, vdiff, edges, window, step, band, directions):
    if len(directions) != len(edges):
        raise MeasureError(f"{len(edges)} edges but {len(directions)} directions")
    # Allow a millionth of the window for rounding, since decks place the next edge or the stop time exactly one window on.
    slack = 1e-6 * window
    if any(later - earlier < window - slack for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("edges must be in order and at least one window apart")

    results = []
    for start, sign in zip(edges, directions):
        end = start + window
        if start < time[0] or end > time[-1] + slack:
            raise MeasureError(f"edge window {start * 1e6:.4g}-{end * 1e6:.4g} us outside the record")
        keep = (time >= start) & (time <= end)
        settled = final_value(time, vdiff, start, end)
        before = float(np.interp(start, time, vdiff))
        exit_time = last_exit(time[keep], vdiff[keep], settled, band * step)
        if exit_time is None:
            raise MeasureError(f"edge at {start * 1e6:.4g} us: no step seen")
        change = settled - before
        if abs(change - sign * step) > STEP_TOLERANCE * step:
            raise MeasureError(f"edge at {start * 1e6:.4g} us: output moved {change:+.4g} V, expected {sign * step:+.4g} V")
        results.append({"start": start, "sign": sign, "change": change, "time": exit_time - start})
    return results


def recovery_time(time, vdiff, start, window, held, step, band):
    """Settling after a disturbance at start, such as a charged capacitor switched onto the outputs,
    while the amplifier holds its output at held. The band is a fraction of step."""
    end = start + window
    if start <= time[0] or end > time[-1] + 1e-6 * window:
        raise MeasureError(f"window {start * 1e6:.4g}-{end * 1e6:.4g} us outside the record")
    before = float(vdiff[time < start][-1])
    if abs(before - held) > STEP_TOLERANCE * step:
        raise MeasureError(f"output {before:+.4g} V before the disturbance, {held:+.4g} V expected")
    keep = (time >= start) & (time <= end)
    settled = final_value(time, vdiff, start, end)
    if abs(settled - held) > STEP_TOLERANCE * step:
        raise MeasureError(f"output ends at {settled:+.4g} V, {held:+.4g} V expected")
    exit_time = last_exit(time[keep], vdiff[keep], settled, band * step)
    if exit_time is None:
        raise MeasureError(f"no disturbance seen after {start * 1e6:.4g} us")
    return exit_time - start


# STARTUP AND WAKE-UP

def end_state(time, ocm, vdiff, current, start, vref, ocm_tol, expected_current, current_tol):
    """Final output common mode, supply current and differential output after start. The first two are checked here;
    the caller checks the differential output, whose expected value differs between start-up and wake-up.
    The final values come from the end of the part after start, because a slow ramp before it still moves the current."""
    final_ocm = final_value(time, ocm, start, time[-1])
    final_current = final_value(time, current, start, time[-1])
    final_vdiff = final_value(time, vdiff, start, time[-1])
    if abs(final_ocm - vref) > ocm_tol:
        raise MeasureError(f"output common mode ends at {final_ocm:.4g} V, {vref:.4g} +/- {ocm_tol:.3g} V expected")
    if abs(final_current - expected_current) > current_tol * expected_current:
        raise MeasureError(f"supply current ends at {final_current * 1e6:.4g} uA, "
                           f"{expected_current * 1e6:.4g} uA +/- {current_tol:.0%} expected")
    return final_ocm, final_current, final_vdiff


def startup_time(time, ocm, vdiff, current, start, vref, ocm_tol, ocm_band,
                 expected_current, current_tol, current_band, vdiff_max):
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start at {start * 1e6:.4g} us is outside the record")

    # Judge the end state first: a latched or dead amplifier sits flat and would otherwise pass the band test at once.
    final_ocm, final_current, final_vdiff = end_state(time, ocm, vdiff, current, start, vref, ocm_tol,
                                                      expected_current, current_tol)
    if abs(final_vdiff) > vdiff_max:
        raise MeasureError(f"differential output ends at {final_vdiff:.4g} V, below {vdiff_max:.3g} V expected")

    # settling instants
    exits = [last_exit(time, ocm, final_ocm, ocm_band),
             last_exit(time, current, final_current, current_band * final_current)]
    settled = max((t for t in exits if t is not None), default=start)
    return max(settled - start, 0.0), final_ocm, final_current


# WAKE-UP

def wakeup_time(time, ocm, vdiff, current, start, vref, ocm_tol, expected_vdiff, vdiff_tol,
                expected_current, current_tol, band, step, powered_down, current_max):
    if not time[0] + powered_down <= start < time[-1]:
        raise MeasureError(f"start at {start * 1e6:.4g} us leaves no {powered_down * 1e6:.4g} us of power-down before it")

    # The power-down current is taken over the last stretch before pd falls, when only leakage flows.
    before = (time >= start - powered_down) & (time < start)
    down_current = float(current[before].mean())
    if down_current > current_max:
        raise MeasureError(f"supply current in power-down {down_current * 1e6:.4g} uA, at most {current_max * 1e6:.4g} uA")

    return settled_at(time, ocm, vdiff, current, start, vref, ocm_tol, expected_vdiff, vdiff_tol,
                      expected_current, current_tol, band, step), down_current


def settled_at(time, ocm, vdiff, current, start, vref, ocm_tol, expected_vdiff, vdiff_tol,
               expected_current, current_tol, band, step):
    """Time after start until vdiff stays in its band. As in start-up, the end state is judged first, so that a
    dead or latched amplifier fails."""
    final_ocm, final_current, final_vdiff = end_state(time, ocm, vdiff, current, start, vref, ocm_tol,
                                                      expected_current, current_tol)
    if abs(final_vdiff - expected_vdiff) > vdiff_tol:
        raise MeasureError(f"differential output ends at {final_vdiff:.4g} V, {expected_vdiff:.4g} +/- {vdiff_tol:.3g} V expected")

    after = time >= start
    exit_time = last_exit(time[after], vdiff[after], final_vdiff, band * step)
    return exit_time - start if exit_time is not None else 0.0


# POWER-UP IN EITHER SUPPLY ORDER

def power_up(time, ocm, vdiff, current, start, vref, ocm_tol, expected_vdiff, vdiff_tol,
             expected_current, current_tol, band, step, held_until=None, held_window=10e-6):
    """Both supplies ramped in turn, the later one's ramp ending at start. The end state is judged as in
    wake-up. With held_until, the earlier supply stood alone until then: the mean supply current over the last
    held_window before it and the peak over the whole stretch before it are returned too."""
    if not time[0] < start < time[-1]:
        raise MeasureError(f"start at {start * 1e6:.4g} us is outside the record")
    held_mean = held_peak = None
    if held_until is not None:
        if not time[0] + held_window <= held_until <= start:
            raise MeasureError(f"held stretch ending at {held_until * 1e6:.4g} us does not fit before {start * 1e6:.4g} us")
        before = time < held_until
        window = before & (time >= held_until - held_window)
        held_mean = float(current[window].mean())
        held_peak = float(current[before].max())

    elapsed = settled_at(time, ocm, vdiff, current, start, vref, ocm_tol, expected_vdiff, vdiff_tol,
                         expected_current, current_tol, band, step)
    return elapsed, held_mean, held_peak


# MODE CHANGE

def mode_change(time, ocm, vdiff, current, edges, window, held, step, band, vref, ocm_tol,
                currents, current_tol):
    """lp toggled at each edge while the gain -1 network holds vdiff at held. Each edge's window must end
    with the output back at held, the output CM within ocm_tol of vref and the supply current at the
    current of the mode it went to (currents, one per edge), so that a latched or stuck mode fails.
    Returns the worst recovery time and the worst final output CM error."""
    if len(currents) != len(edges):
        raise MeasureError(f"{len(edges)} edges but {len(currents)} expected currents")
    times, errors = [], []
    for start, expected in zip(edges, currents):
        end = start + window
        final_ocm = final_value(time, ocm, start, end)
        final_current = final_value(time, current, start, end)
        if abs(final_ocm - vref) > ocm_tol:
            raise MeasureError(f"edge at {start * 1e6:.4g} us: output CM ends at {final_ocm:.4g} V, "
                               f"{vref:.4g} +/- {ocm_tol:.3g} V expected")
        if abs(final_current - expected) > current_tol * expected:
            raise MeasureError(f"edge at {start * 1e6:.4g} us: supply current ends at {final_current * 1e6:.4g} uA, "
                               f"{expected * 1e6:.4g} uA +/- {current_tol:.0%} expected")
        recovery = recovery_time(time, vdiff, start, window, held, step, band)
        print(f"lp edge at {start * 1e6:.4g} us: back in {recovery * 1e6:.4g} us, output CM {final_ocm:.4g} V, "
              f"supply current {final_current * 1e6:.4g} uA", file=sys.stderr)
        times.append(recovery)
        errors.append(abs(final_ocm - vref))
    return max(times), max(errors)


# FUNCTION

def function_errors(time, source, vdiff, ocm, freq, periods, vref, gain=None):
    """Gain error in % of the magnitude against gain's, or against 1 with no gain. A given gain's sign must hold too."""
    source_fundamental = fundamental(time, source, freq, periods)
    if abs(source_fundamental) < MIN_SOURCE_V:
        raise MeasureError(f"source fundamental {abs(source_fundamental) * 1e3:.3g} mV, at least {MIN_SOURCE_V * 1e3:.3g} mV needed")
    ratio = fundamental(time, vdiff, freq, periods) / source_fundamental
    (uniform_ocm,) = uniform_window(time, [ocm], last_periods(time, freq, periods), periods)
    if gain is None:
        gain_error = abs(abs(ratio) - 1) * 100
    elif gain == 0:
        raise MeasureError("an expected gain of 0")
    elif (ratio / gain).real <= 0:
        raise MeasureError(f"output against source at {math.degrees(np.angle(ratio)):.1f} deg, not of the sign of the gain {gain:g}")
    else:
        gain_error = abs(abs(ratio) / abs(gain) - 1) * 100
    ocm_error = abs(float(uniform_ocm.mean()) - vref) * 1000
    return gain_error, ocm_error


# DISTORTION

def harmonic_distortion(time, signal, freq, periods, harmonics):
    """THD in dB of the last whole periods: harmonics 2 up to the given one against the fundamental."""
    if harmonics < 2:
        raise MeasureError(f"at least the second harmonic is needed, not {harmonics}")
    (uniform,) = uniform_window(time, [signal], last_periods(time, freq, periods), periods)
    if len(uniform) < 4 * harmonics * periods:
        raise MeasureError(f"{len(uniform)} points cannot resolve harmonic {harmonics}")
    spectrum = 2 * np.abs(np.fft.rfft(uniform)) / len(uniform)
    first = spectrum[periods]
    if first < MIN_SOURCE_V:
        raise MeasureError(f"fundamental {first * 1e3:.3g} mV, at least {MIN_SOURCE_V * 1e3:.3g} mV needed")
    rest = math.sqrt(sum(spectrum[k * periods] ** 2 for k in range(2, harmonics + 1)))
    if rest <= 0:
        raise MeasureError("no harmonic content at all, the record is not a simulation")
    return 20 * math.log10(rest / first)


# COMMAND LINE

def data_file(args, name):
    folder = os.environ.get("SIGNOFF_DIR")
    if args.file:
        path = Path(args.file)
        return path if path.is_absolute() or not folder else Path(folder) / path
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no --file given")
    return Path(folder) / name


def lp_mode():
    """True in a run at lp = 1: signoff sets SIGNOFF_LP for a row run at that parameter. Unset is the normal mode."""
    text = os.environ.get("SIGNOFF_LP", "0")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_LP is not a number: {text!r}") from None
    if value not in (0.0, 1.0):
        raise MeasureError(f"SIGNOFF_LP is {text}, neither 0 nor 1")
    return value == 1.0


def for_mode(args, name):
    """The argument name, or its --lp- twin in a run at lp = 1, which must then be given."""
    if not lp_mode():
        return getattr(args, name)
    value = getattr(args, f"lp_{name}")
    if value is None:
        raise MeasureError(f"a run at lp = 1 needs --lp-{name.replace('_', '-')}")
    return value


def run_settle(args):
    edges, window = for_mode(args, "edges"), for_mode(args, "window")
    directions = args.directions or [1 if k % 2 == 0 else -1 for k in range(len(edges))]
    time, (vdiff,) = read_wrdata(data_file(args, "settle.txt"), 1)
    results = settle_edges(time, vdiff, edges, window, args.step, args.band, directions)
    for result in results:
        print(f"edge at {result['start'] * 1e6:.4g} us, {'+' if result['sign'] > 0 else '-'}: "
              f"moved {result['change']:+.4g} V, settled in {result['time'] * 1e6:.4g} us", file=sys.stderr)
    return {"time_us": max(result["time"] for result in results) * 1e6}


def run_startup(args):
    time, (ocm, vdiff, current, supply) = read_wrdata(data_file(args, "startup.txt"), 4)
    elapsed, final_ocm, final_current = startup_time(
        time, ocm, vdiff, current, args.start, args.vref, args.ocm_tol, args.ocm_band,
        for_mode(args, "current"), args.current_tol, args.current_band, args.vdiff_max)
    print(f"final output CM {final_ocm:.4g} V, supply current {final_current * 1e6:.4g} uA "
          f"at {supply[-1]:.4g} V", file=sys.stderr)
    return {"time_us": elapsed * 1e6}


def run_wakeup(args):
    time, (ocm, vdiff, current, supply) = read_wrdata(data_file(args, "wakeup.txt"), 4)
    elapsed, down_current = wakeup_time(
        time, ocm, vdiff, current, args.start, args.vref, args.ocm_tol, args.vdiff, args.vdiff_tol,
        for_mode(args, "current"), args.current_tol, args.band, args.step, args.powered_down, args.down_current)
    print(f"power-down current {down_current * 1e9:.4g} nA, settled {elapsed * 1e6:.4g} us after pd fell",
          file=sys.stderr)
    return {"time_us": elapsed * 1e6, "pd_supply_na": down_current * 1e9}


def run_mode(args):
    time, (ocm, vdiff, current) = read_wrdata(data_file(args, "mode.txt"), 3)
    elapsed, ocm_error = mode_change(time, ocm, vdiff, current, args.edges, args.window, args.held, args.step,
                                     args.band, args.vref, args.ocm_tol, args.currents, args.current_tol)
    return {"time_us": elapsed * 1e6, "ocm_error_mv": ocm_error * 1e3}


def run_power_up(args):
    time, (ocm, vdiff, current) = read_wrdata(data_file(args, "power_up.txt"), 3)
    elapsed, held_mean, held_peak = power_up(
        time, ocm, vdiff, current, args.start, args.vref, args.ocm_tol, args.vdiff, args.vdiff_tol,
        args.current, args.current_tol, args.band, args.step, args.held_until)
    figures = {"time_us": elapsed * 1e6}
    if args.held_until is not None:
        figures["held_supply_na"] = held_mean * 1e9
        figures["held_peak_ua"] = held_peak * 1e6
    return figures


def run_function(args):
    time, (source, vdiff, ocm) = read_wrdata(data_file(args, "function.txt"), 3)
    gain_error, ocm_error = function_errors(time, source, vdiff, ocm, args.freq, args.periods, args.vref, args.gain)
    thd = harmonic_distortion(time, vdiff, args.freq, args.periods, args.harmonics)
    return {"gain_error_pct": gain_error, "ocm_error_mv": ocm_error, "thd_db": thd}


def positive(kind):
    def convert(text):
        try:
            value = kind(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise argparse.ArgumentTypeError(f"not a positive number: {text!r}")
        return value
    return convert


def float_list(text):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        values = []
    if not values or not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"not a comma list of numbers: {text!r}")
    return values


def sign_list(text):
    signs = {"+": 1, "-": -1}
    items = text.split(",")
    if not all(item in signs for item in items):
        raise argparse.ArgumentTypeError(f"not a comma list of + and -: {text!r}")
    return [signs[item] for item in items]


def parser():
    main_parser = argparse.ArgumentParser(description=__doc__)
    commands = main_parser.add_subparsers(dest="command", required=True)

    settle = commands.add_parser("settle", help="worst settling time of the steps in settle.txt")
    settle.add_argument("--edges", type=float_list, required=True, help="edge start times, s")
    settle.add_argument("--window", type=positive(float), required=True, help="time after each edge that belongs to it, s")
    settle.add_argument("--lp-edges", type=float_list, help="--edges in a run at lp = 1 (SIGNOFF_LP), s")
    settle.add_argument("--lp-window", type=positive(float), help="--window in a run at lp = 1, s")
    settle.add_argument("--step", type=positive(float), default=1.0, help="step size, V")
    settle.add_argument("--band", type=positive(float), default=0.0005, help="settling band, fraction of the step")
    settle.add_argument("--directions", type=sign_list, help="sign of each edge, default +,-,+,...; write --directions=-,+ when it starts with -")
    settle.set_defaults(run=run_settle)

    startup = commands.add_parser("startup", help="bias and output CM settling time in startup.txt")
    startup.add_argument("--start", type=float, required=True, help="instant the time counts from, s")
    startup.add_argument("--vref", type=positive(float), default=1.5)
    startup.add_argument("--ocm-tol", type=positive(float), default=0.010, help="final output CM against vref, V")
    startup.add_argument("--ocm-band", type=positive(float), default=0.001, help="output CM settling band, V")
    startup.add_argument("--current", type=positive(float), required=True, help="operating supply current, A")
    startup.add_argument("--lp-current", type=positive(float), help="--current in a run at lp = 1 (SIGNOFF_LP), A")
    startup.add_argument("--current-tol", type=positive(float), default=0.3, help="final current against --current, fraction")
    startup.add_argument("--current-band", type=positive(float), default=0.01, help="current settling band, fraction")
    startup.add_argument("--vdiff-max", type=positive(float), default=0.05, help="final differential output, V")
    startup.set_defaults(run=run_startup)

    wakeup = commands.add_parser("wakeup", help="power-down current and settling after pd falls in wakeup.txt")
    wakeup.add_argument("--start", type=float, required=True, help="instant pd falls, s")
    wakeup.add_argument("--vref", type=positive(float), default=1.5)
    wakeup.add_argument("--ocm-tol", type=positive(float), default=0.010, help="final output CM against vref, V")
    wakeup.add_argument("--vdiff", type=float, required=True, help="expected final differential output, V")
    wakeup.add_argument("--vdiff-tol", type=positive(float), default=0.02, help="final differential output against --vdiff, V")
    wakeup.add_argument("--current", type=positive(float), required=True, help="operating supply current, A")
    wakeup.add_argument("--lp-current", type=positive(float), help="--current in a run at lp = 1 (SIGNOFF_LP), A")
    wakeup.add_argument("--current-tol", type=positive(float), default=0.3, help="final current against --current, fraction")
    wakeup.add_argument("--band", type=positive(float), default=0.0005, help="settling band, fraction of --step")
    wakeup.add_argument("--step", type=positive(float), default=1.0, help="differential output step the band refers to, V")
    wakeup.add_argument("--powered-down", type=positive(float), default=2e-6, help="stretch before --start that the power-down current is taken over, s")
    wakeup.add_argument("--down-current", type=positive(float), default=1e-6, help="largest supply current in power-down, A")
    wakeup.set_defaults(run=run_wakeup)

    mode = commands.add_parser("mode", help="recovery after each lp edge in mode.txt, output held in the gain -1 network")
    mode.add_argument("--edges", type=float_list, required=True, help="instants lp changes, s")
    mode.add_argument("--window", type=positive(float), required=True, help="time after each edge that belongs to it, s")
    mode.add_argument("--held", type=float, required=True, help="differential output the network holds, V")
    mode.add_argument("--currents", type=float_list, required=True, help="supply current of the mode each edge goes to, A")
    mode.add_argument("--current-tol", type=positive(float), default=0.3, help="final current against --currents, fraction")
    mode.add_argument("--vref", type=positive(float), default=1.5)
    mode.add_argument("--ocm-tol", type=positive(float), default=0.010, help="final output CM against vref, V")
    mode.add_argument("--band", type=positive(float), default=0.0005, help="settling band, fraction of --step")
    mode.add_argument("--step", type=positive(float), default=1.0, help="differential output the band refers to, V")
    mode.set_defaults(run=run_mode)

    power = commands.add_parser("power_up", help="end state after both supplies ramp in turn, and the current while one stands alone")
    power.add_argument("--start", type=float, required=True, help="instant the later supply's ramp ends, s")
    power.add_argument("--held-until", type=float, help="instant the later supply starts to rise, when the earlier one stood alone before it, s")
    power.add_argument("--vref", type=positive(float), default=1.5)
    power.add_argument("--ocm-tol", type=positive(float), default=0.010, help="final output CM against vref, V")
    power.add_argument("--vdiff", type=float, required=True, help="expected final differential output, V")
    power.add_argument("--vdiff-tol", type=positive(float), default=0.02, help="final differential output against --vdiff, V")
    power.add_argument("--current", type=positive(float), required=True, help="operating supply current, A")
    power.add_argument("--current-tol", type=positive(float), default=0.3, help="final current against --current, fraction")
    power.add_argument("--band", type=positive(float), default=0.0005, help="settling band, fraction of --step")
    power.add_argument("--step", type=positive(float), default=1.0, help="differential output step the band refers to, V")
    power.set_defaults(run=run_power_up)

    function = commands.add_parser("function", help="closed-loop gain error, output CM error and THD in function.txt")
    function.add_argument("--freq", type=positive(float), default=10e3)
    function.add_argument("--periods", type=positive(int), default=4, help="whole periods at the end of the record")
    function.add_argument("--vref", type=positive(float), default=1.5)
    function.add_argument("--gain", type=float, help="expected closed-loop gain with its sign; without it, the magnitude is held to 1 and the sign is not checked")
    function.add_argument("--harmonics", type=positive(int), default=9, help="highest harmonic in the THD of the differential output")
    function.set_defaults(run=run_function)

    for command in (settle, startup, wakeup, mode, power, function):
        command.add_argument("--file", help="data file instead of the default one; a relative path is taken in $SIGNOFF_DIR")
    return main_parser


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is undefined")
    except MeasureError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
