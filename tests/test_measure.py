import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import (MeasureError, fundamental, function_errors, harmonic_distortion, last_exit,
                     read_wrdata, recovery_time, settle_edges, startup_time, wakeup_time)

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "bench" / "measure.py"

BAND = 0.0005
VREF = 1.5
CURRENT = 150e-6
FREQ = 10e3
PERIOD = 1 / FREQ


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def run_cli(*args, folder=None):
    env = dict(os.environ)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(MEASURE), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# SHARED PIECES

def test_last_exit_interpolates_the_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert last_exit(time, np.array([0.0, 0.5, 1.0, 1.0]), 1.0, 0.25) == pytest.approx(1.5)
    assert last_exit(time, np.array([2.0, 1.5, 1.0, 1.0]), 1.0, 0.25) == pytest.approx(1.5)
    assert last_exit(time, np.full(4, 1.1), 1.0, 0.25) is None
    with pytest.raises(MeasureError, match="still outside"):
        last_exit(time, np.array([1.0, 1.0, 1.0, 2.0]), 1.0, 0.25)


def test_fundamental_amplitude_and_phase():
    time = np.linspace(0, 5 * PERIOD, 5001)
    value = fundamental(time, 0.7 * np.sin(2 * np.pi * FREQ * time + 0.4) + 0.2, FREQ, 4)
    assert abs(value) == pytest.approx(0.7, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.4 - np.pi / 2, abs=1e-3)


def test_reader_returns_vectors(tmp_path):
    time = np.linspace(0, 1e-6, 20)
    path = write_wrdata(tmp_path / "data.txt", time, time * 2, time * 3)
    read_time, (first, second) = read_wrdata(path, 2)
    assert np.allclose(read_time, time)
    assert np.allclose(first, time * 2)
    assert np.allclose(second, time * 3)


def corrupted(kind):
    """Returns a broken file's text and the vector count it is read with."""
    rows = [f"{k}e-9 {2 * k}e-3" for k in range(20)]
    if kind == "empty":
        rows = []
    if kind == "garbled":
        rows[5] = "5e-9 abc"
    if kind == "wrong columns":
        rows = [f"{row} {row}" for row in rows]
    if kind == "time not increasing":
        rows[5], rows[6] = rows[6], rows[5]
    if kind == "too few rows":
        rows = rows[:3]
    if kind == "not finite":
        rows[5] = "5e-9 nan"
    if kind == "time columns differ":
        return "".join(f"{k}e-9 0 {k + 1}e-9 0\n" for k in range(20)), 2
    return "".join(f"{row}\n" for row in rows), 1


@pytest.mark.parametrize("kind", ["empty", "garbled", "wrong columns", "time not increasing",
                                  "too few rows", "not finite", "time columns differ"])
def test_reader_rejects_bad_files(tmp_path, kind):
    text, count = corrupted(kind)
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, count)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("kind", ["missing", "garbled"])
def test_cli_fails_without_figures(tmp_path, kind):
    if kind == "garbled":
        (tmp_path / "settle.txt").write_text(corrupted("garbled")[0])
    run = run_cli("settle", "--edges", "2e-6", "--window", "5e-6", folder=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1


# SETTLING

def step_record(edges, initial, end=12e-6, dt=1e-9):
    """Exponential steps: each edge is (start, delay, tau, target)."""
    time = np.arange(0, end + dt / 2, dt)
    wave = np.full_like(time, initial)
    level = initial
    for start, delay, tau, target in edges:
        moving = time >= start + delay
        wave[moving] = target + (level - target) * np.exp(-(time[moving] - start - delay) / tau)
        level = target
    return time, wave


def expected_settling(delay, tau):
    return delay + tau * math.log(1 / BAND)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_single_edge(sign):
    time, wave = step_record([(2e-6, 0.2e-6, 0.1e-6, 0.5 * sign)], -0.5 * sign)
    (result,) = settle_edges(time, wave, [2e-6], 5e-6, 1.0, BAND, [sign])
    assert result["time"] == pytest.approx(expected_settling(0.2e-6, 0.1e-6), rel=0.01)


@pytest.mark.parametrize("taus", [(0.1e-6, 0.15e-6), (0.15e-6, 0.1e-6)])
def test_settle_reports_worst_edge(tmp_path, taus):
    edges = [(2e-6, 0.2e-6, taus[0], 0.5), (7e-6, 0.2e-6, taus[1], -0.5)]
    path = write_wrdata(tmp_path / "settle.txt", *step_record(edges, -0.5))
    run = run_cli("settle", "--file", str(path), "--edges", "2e-6,7e-6", "--window", "5e-6")
    assert run.returncode == 0, run.stderr
    expected = expected_settling(0.2e-6, max(taus)) * 1e6
    assert figures(run.stdout) == {"time_us": pytest.approx(expected, rel=0.01)}


def test_settle_rejects_swapped_direction():
    time, wave = step_record([(2e-6, 0.2e-6, 0.1e-6, -0.5)], 0.5)
    with pytest.raises(MeasureError, match="expected"):
        settle_edges(time, wave, [2e-6], 5e-6, 1.0, BAND, [1])


def test_settle_rejects_flat_output():
    time, wave = step_record([], 0.5)
    with pytest.raises(MeasureError, match="no step"):
        settle_edges(time, wave, [2e-6], 5e-6, 1.0, BAND, [1])


# RECOVERY FROM A SWITCHED CAPACITOR

def recovery_record(held=0.5, dip=-0.5, tau=50e-9, end_offset=0.0):
    time = np.arange(0, 6e-6, 1e-9)
    after = time >= 1e-6
    vdiff = np.full_like(time, held)
    vdiff[after] += dip * np.exp(-(time[after] - 1e-6) / tau) + end_offset
    return time, vdiff


@pytest.mark.parametrize("dip, tau", [(-0.5, 50e-9), (0.5, 100e-9), (-0.5, 200e-9)])
def test_recovery_time_known_answer(dip, tau):
    time, vdiff = recovery_record(dip=dip, tau=tau)
    expected = tau * math.log(0.5 / (BAND * 1.0))
    assert recovery_time(time, vdiff, 1e-6, 4.9e-6, 0.5, 1.0, BAND) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("case, match", [("no_dip", "no disturbance"), ("wrong_end", "ends at"),
                                         ("wrong_hold", "before the disturbance"), ("short", "outside the record"),
                                         ("unsettled", "still outside")])
def test_recovery_time_rejects_bad_records(case, match):
    time, vdiff = recovery_record(dip={"no_dip": 0.0}.get(case, -0.5), tau=2e-6 if case == "unsettled" else 50e-9,
                                  end_offset=0.5 if case == "wrong_end" else 0.0)
    held = -0.5 if case == "wrong_hold" else 0.5
    window = 5.5e-6 if case == "short" else 4.9e-6
    with pytest.raises(MeasureError, match=match):
        recovery_time(time, vdiff, 1e-6, window, held, 1.0, BAND)


# STARTUP

START = 1e-6


def startup_record(tau_ocm=1e-6, tau_current=0.5e-6, ocm_final=VREF, current_final=CURRENT, vdiff_final=0.0):
    time = np.arange(0, 60e-6, 10e-9)
    rising = 1 - np.exp(-np.clip(time - START, 0, None) / tau_ocm)
    ocm = ocm_final * rising
    current = current_final * (1 - np.exp(-np.clip(time - START, 0, None) / tau_current))
    vdiff = vdiff_final * rising
    supply = 3.3 * np.clip(time / START, 0, 1)
    return time, ocm, vdiff, current, supply


def measure_startup(time, ocm, vdiff, current, supply):
    elapsed, _, _ = startup_time(time, ocm, vdiff, current, START, VREF, 0.010, 0.001, CURRENT, 0.3, 0.01, 0.05)
    return elapsed


def test_startup_healthy(tmp_path):
    path = write_wrdata(tmp_path / "startup.txt", *startup_record())
    run = run_cli("startup", "--file", str(path), "--start", str(START), "--current", str(CURRENT))
    assert run.returncode == 0, run.stderr
    expected = 1e-6 * math.log(VREF / 0.001) * 1e6
    assert figures(run.stdout) == {"time_us": pytest.approx(expected, rel=0.01)}


@pytest.mark.parametrize("tau_ocm, tau_current", [(1e-6, 0.5e-6), (0.2e-6, 2e-6)])
def test_startup_takes_later_instant(tau_ocm, tau_current):
    expected = max(tau_ocm * math.log(VREF / 0.001), tau_current * math.log(100))
    record = startup_record(tau_ocm=tau_ocm, tau_current=tau_current)
    assert measure_startup(*record) == pytest.approx(expected, rel=0.01)


def test_startup_already_settled_is_zero():
    time, ocm, vdiff, current, supply = startup_record()
    assert measure_startup(time, np.full_like(time, VREF), vdiff, np.full_like(time, CURRENT), supply) == 0.0


def test_startup_after_slow_ramp():
    # A long ramp before start, during which the current still drifts, must not set the final values.
    time = np.arange(0, 101e-6, 10e-9)
    start = 100e-6
    current = CURRENT * np.clip(time / start, None, 1.0)
    ocm = np.full_like(time, VREF)
    vdiff = np.zeros_like(time)
    elapsed, _, final_current = startup_time(time, ocm, vdiff, current, start, VREF, 0.010, 0.001, CURRENT, 0.3, 0.01, 0.05)
    assert elapsed == 0.0
    assert final_current == pytest.approx(CURRENT, rel=1e-6)


def flat(value):
    return np.full(6000, value)


@pytest.mark.parametrize("case, match", [("latched", "common mode"), ("never started", "common mode"),
                                         ("wrong common mode", "common mode"), ("low current", "current"),
                                         ("outputs apart", "differential")])
def test_startup_rejects_bad_end_state(case, match):
    time, ocm, vdiff, current, supply = startup_record()
    if case == "latched":
        ocm = flat(3.3)
    if case == "never started":
        ocm, vdiff, current = flat(0.0), flat(0.0), flat(0.0)
    if case == "wrong common mode":
        time, ocm, vdiff, current, supply = startup_record(ocm_final=1.6)
    if case == "low current":
        time, ocm, vdiff, current, supply = startup_record(current_final=0.5 * CURRENT)
    if case == "outputs apart":
        time, ocm, vdiff, current, supply = startup_record(vdiff_final=3.0)
    with pytest.raises(MeasureError, match=match):
        measure_startup(time, ocm, vdiff, current, supply)


# WAKE-UP

WAKE = 10e-6
LEAK = 2e-9


def wakeup_record(tau=0.4e-6, vdiff_final=-1.0, ocm_final=VREF, current_final=CURRENT, leak=LEAK, vdiff_start=0.0):
    time = np.arange(0, 30e-6, 5e-9)
    awake = np.clip(time - WAKE, 0, None)
    rising = 1 - np.exp(-awake / tau)
    vdiff = np.where(time < WAKE, vdiff_start, vdiff_start + (vdiff_final - vdiff_start) * rising)
    ocm = np.where(time < WAKE, 0.0, ocm_final * rising)
    current = np.where(time < WAKE, leak, leak + (current_final - leak) * rising)
    supply = np.full_like(time, 3.3)
    return time, ocm, vdiff, current, supply


def measure_wakeup(time, ocm, vdiff, current, supply):
    return wakeup_time(time, ocm, vdiff, current, WAKE, VREF, 0.010, -1.0, 0.02, CURRENT, 0.3, BAND, 1.0, 2e-6, 1e-6)


@pytest.mark.parametrize("vdiff_start", [0.0, 3.3])
def test_wakeup_settling_and_leakage(vdiff_start):
    # From 0 V the output moves 1 V and from 3.3 V it moves 4.3 V, so the band is crossed later.
    elapsed, down = measure_wakeup(*wakeup_record(vdiff_start=vdiff_start))
    assert elapsed == pytest.approx(0.4e-6 * math.log(abs(-1.0 - vdiff_start) / BAND), rel=0.01)
    assert down == pytest.approx(LEAK, rel=1e-6)


def test_wakeup_time_scales_with_tau():
    fast, _ = measure_wakeup(*wakeup_record(tau=0.2e-6))
    slow, _ = measure_wakeup(*wakeup_record(tau=0.4e-6))
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_wakeup_cli(tmp_path):
    path = write_wrdata(tmp_path / "wakeup.txt", *wakeup_record())
    run = run_cli("wakeup", "--file", str(path), "--start", str(WAKE), "--vdiff", "-1.0", "--current", str(CURRENT))
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"time_us": pytest.approx(0.4 * math.log(1 / BAND), rel=0.01),
                                   "pd_supply_na": pytest.approx(LEAK * 1e9, rel=1e-4)}


@pytest.mark.parametrize("case, match", [("leaky", "power-down"), ("never woke", "common mode"),
                                         ("wrong sign", "differential"), ("low current", "current"),
                                         ("half swing", "differential")])
def test_wakeup_rejects_bad_records(case, match):
    record = {"leaky": wakeup_record(leak=2e-6), "never woke": wakeup_record(ocm_final=0.0, current_final=LEAK),
              "wrong sign": wakeup_record(vdiff_final=1.0), "low current": wakeup_record(current_final=0.5 * CURRENT),
              "half swing": wakeup_record(vdiff_final=-0.5)}[case]
    with pytest.raises(MeasureError, match=match):
        measure_wakeup(*record)


def test_wakeup_needs_power_down_before_start():
    time, ocm, vdiff, current, supply = wakeup_record()
    with pytest.raises(MeasureError, match="power-down before"):
        wakeup_time(time, ocm, vdiff, current, 1e-6, VREF, 0.010, -1.0, 0.02, CURRENT, 0.3, BAND, 1.0, 2e-6, 1e-6)


def test_wakeup_cli_fails_on_missing_file(tmp_path):
    run = run_cli("wakeup", "--file", str(tmp_path / "none.txt"), "--start", str(WAKE), "--vdiff", "-1", "--current", str(CURRENT))
    assert run.returncode == 1
    assert "no such file" in run.stderr


# FUNCTION

def function_record(gain=0.999, lag_deg=30.0, ocm_offset=0.0, periods=6, uneven=False):
    step = PERIOD / 2000
    if uneven:
        steps = step * np.random.default_rng(7).uniform(0.3, 1.7, periods * 2000)
        time = np.concatenate([[0.0], np.cumsum(steps)])
    else:
        time = np.arange(0, periods * PERIOD + step / 2, step)
    phase = 2 * np.pi * FREQ * time
    source = np.sin(phase)
    vdiff = gain * np.sin(phase - math.radians(lag_deg))
    vdiff[time < PERIOD] *= 3
    ocm = VREF + ocm_offset + 1e-3 * np.sin(2 * phase)
    return time, source, vdiff, ocm


@pytest.mark.parametrize("uneven", [False, True])
def test_function_gain_error_ignores_phase(uneven):
    gain_error, ocm_error = function_errors(*function_record(uneven=uneven), FREQ, 4, VREF)
    assert gain_error == pytest.approx(0.1, abs=0.001)
    assert ocm_error == pytest.approx(0.0, abs=0.01)


def test_function_gain_of_two():
    gain_error, _ = function_errors(*function_record(gain=2.0), FREQ, 4, VREF)
    assert gain_error == pytest.approx(100.0, abs=0.01)


def test_function_cli_reads_signoff_dir(tmp_path):
    write_wrdata(tmp_path / "function.txt", *function_record(ocm_offset=3e-3, uneven=True))
    run = run_cli("function", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert set(values) == {"gain_error_pct", "ocm_error_mv", "thd_db"}
    assert values["gain_error_pct"] == pytest.approx(0.1, abs=0.001)
    assert values["ocm_error_mv"] == pytest.approx(3.0, abs=0.01)


def test_function_rejects_short_record():
    with pytest.raises(MeasureError, match="periods"):
        function_errors(*function_record(periods=3), FREQ, 4, VREF)


def test_function_rejects_missing_source():
    time, source, vdiff, ocm = function_record()
    with pytest.raises(MeasureError, match="source"):
        function_errors(time, 1e-4 * source, vdiff, ocm, FREQ, 4, VREF)


def test_function_cli_fails_on_missing_file(tmp_path):
    run = run_cli("function", folder=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "function.txt" in run.stderr


# DISTORTION

def distorted_record(second, third, periods=6, uneven=True):
    time, _, _, _ = function_record(periods=periods, uneven=uneven)
    phase = 2 * np.pi * FREQ * time
    signal = np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.cos(3 * phase)
    signal[time < PERIOD] *= 2
    return time, signal


@pytest.mark.parametrize("uneven", [False, True])
def test_distortion_known_harmonics(uneven):
    time, signal = distorted_record(1e-4, 1e-3, uneven=uneven)
    expected = 20 * math.log10(math.hypot(1e-4, 1e-3))
    assert harmonic_distortion(time, signal, FREQ, 4, 9) == pytest.approx(expected, abs=0.05)


def test_distortion_doubles_with_the_harmonic():
    time, signal = distorted_record(0.0, 2e-3)
    assert harmonic_distortion(time, signal, FREQ, 4, 9) == pytest.approx(20 * math.log10(2e-3), abs=0.05)


def test_distortion_skips_the_start():
    # The first period is twice as large; it must not reach the last four periods.
    time, signal = distorted_record(0.0, 1e-5)
    assert harmonic_distortion(time, signal, FREQ, 4, 9) == pytest.approx(-100.0, abs=0.2)


def test_distortion_rejects_short_record():
    time, signal = distorted_record(0.0, 1e-3, periods=3)
    with pytest.raises(MeasureError, match="periods"):
        harmonic_distortion(time, signal, FREQ, 4, 9)


def test_distortion_rejects_missing_fundamental():
    time, signal = distorted_record(0.0, 1e-3)
    with pytest.raises(MeasureError, match="fundamental"):
        harmonic_distortion(time, 1e-4 * signal, FREQ, 4, 9)


def test_distortion_rejects_flat_record():
    time, signal = distorted_record(0.0, 0.0)
    with pytest.raises(MeasureError, match="fundamental"):
        harmonic_distortion(time, 0 * signal, FREQ, 4, 9)


@pytest.mark.parametrize("second, third", [(3e-4, 4e-4), (6e-4, 8e-4)])
def test_function_cli_prints_output_distortion(tmp_path, second, third):
    time, source, _, ocm = function_record(uneven=True)
    phase = 2 * np.pi * FREQ * time
    vdiff = -(np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.cos(3 * phase))
    write_wrdata(tmp_path / "function.txt", time, source, vdiff, ocm)
    run = run_cli("function", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["thd_db"] == pytest.approx(20 * math.log10(math.hypot(second, third)), abs=0.05)
    assert values["gain_error_pct"] == pytest.approx(0.0, abs=0.001)


def test_function_cli_distortion_is_of_the_output(tmp_path):
    # A distorted source with a clean output must give the output's THD, not the source's.
    time, _, _, ocm = function_record(uneven=False)
    phase = 2 * np.pi * FREQ * time
    source = np.sin(phase) + 1e-2 * np.sin(3 * phase)
    vdiff = -(np.sin(phase) + 1e-4 * np.sin(3 * phase))
    write_wrdata(tmp_path / "function.txt", time, source, vdiff, ocm)
    run = run_cli("function", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["thd_db"] == pytest.approx(-80.0, abs=0.05)


@pytest.mark.parametrize("case", ["garbled", "dead_output"])
def test_function_cli_fails_on_bad_record(tmp_path, case):
    time, source, vdiff, ocm = function_record()
    path = tmp_path / "function.txt"
    if case == "garbled":
        write_wrdata(path, time, source, vdiff, ocm)
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        write_wrdata(path, time, source, 0 * vdiff, ocm)
    run = run_cli("function", folder=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert ("not numeric" if case == "garbled" else "fundamental") in run.stderr


# FUNCTION WITH AN EXPECTED GAIN

@pytest.mark.parametrize("gain", [8.0, -8.0])
def test_function_expected_gain(gain):
    time, source, _, ocm = function_record()
    phase = 2 * np.pi * FREQ * time
    vdiff = gain * 0.999 * np.sin(phase - math.radians(20.0))
    gain_error, _ = function_errors(time, source, vdiff, ocm, FREQ, 4, VREF, gain)
    assert gain_error == pytest.approx(0.1, abs=0.001)


def test_function_expected_gain_catches_a_gain_of_four():
    time, source, vdiff, ocm = function_record(gain=4.0)
    gain_error, _ = function_errors(time, source, vdiff, ocm, FREQ, 4, VREF, 8.0)
    assert gain_error == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("gain", [8.0, -8.0])
def test_function_expected_gain_rejects_the_wrong_sign(gain):
    time, source, _, ocm = function_record()
    vdiff = -gain * np.sin(2 * np.pi * FREQ * time)
    with pytest.raises(MeasureError, match="sign"):
        function_errors(time, source, vdiff, ocm, FREQ, 4, VREF, gain)


def test_function_cli_takes_the_gain(tmp_path):
    time, source, _, ocm = function_record(uneven=True)
    write_wrdata(tmp_path / "pga.txt", time, source, 2.002 * source, ocm)
    run = run_cli("function", "--gain", "2", "--file", "pga.txt", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["gain_error_pct"] == pytest.approx(0.1, abs=0.001)

    run = run_cli("function", "--gain", "-2", "--file", "pga.txt", folder=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "sign" in run.stderr
