import math

import numpy as np
import pytest

import bench
import measure

DIP = 0.05


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def decay(time, start, tau):
    """A dip that begins one 5 ns edge after start and dies away."""
    start += 5e-9
    return np.where(time >= start, DIP * np.exp(-np.clip(time - start, 0, None) / tau), 0.0)


def mode_record(path, tau_in, tau_out, current_in=bench.LP_CURRENT):
    time = np.linspace(0, bench.LP_EDGE_OUT + bench.MODE_WINDOW, 27501)
    vdiff = bench.WAKE_HELD + decay(time, bench.LP_EDGE_IN, tau_in) - decay(time, bench.LP_EDGE_OUT, tau_out)
    current = np.where((time >= bench.LP_EDGE_IN) & (time < bench.LP_EDGE_OUT), current_in, bench.NORMAL_CURRENT)
    write_wrdata(path, time, np.full_like(time, bench.VREF), vdiff, current)


def wakeup_record(path, tau, current=bench.NORMAL_CURRENT):
    time = np.arange(0, 25e-6, 2e-9)
    awake = time >= bench.WAKE_START
    vdiff = np.where(awake, bench.WAKE_HELD * (1 - np.exp(-np.clip(time - bench.WAKE_START, 0, None) / tau)), 0.0)
    write_wrdata(path, time, np.full_like(time, bench.VREF), vdiff, np.where(awake, current, 1e-9),
                 np.full_like(time, 3.3))


@pytest.mark.parametrize("tau_in, tau_out", [(0.6e-6, 0.2e-6), (0.2e-6, 0.6e-6)])
def test_mode_times_keep_each_edge(tmp_path, tau_in, tau_out):
    mode_record(tmp_path / "mode.txt", tau_in, tau_out)
    times = bench.mode_times(tmp_path / "mode.txt")
    assert times["in"] == pytest.approx(5e-9 + tau_in * math.log(DIP / bench.BAND), rel=0.01)
    assert times["out"] == pytest.approx(5e-9 + tau_out * math.log(DIP / bench.BAND), rel=0.01)


def test_mode_times_reject_a_mode_that_never_engages(tmp_path):
    mode_record(tmp_path / "mode.txt", 0.3e-6, 0.3e-6, current_in=bench.NORMAL_CURRENT)
    with pytest.raises(measure.MeasureError, match="supply current"):
        bench.mode_times(tmp_path / "mode.txt")


def test_wakeup_times_of_both_cases(tmp_path):
    wakeup_record(tmp_path / "run_low.txt", 0.1e-6)
    wakeup_record(tmp_path / "run_high.txt", 0.3e-6)
    times = bench.wakeup_times(tmp_path, "run", False)
    assert times["low"] == pytest.approx(0.1e-6 * math.log(1 / bench.BAND), rel=0.01)
    assert times["high"] == pytest.approx(0.3e-6 * math.log(1 / bench.BAND), rel=0.01)


def test_wakeup_times_expect_the_mode_current(tmp_path):
    for case in bench.WAKE_CASES:
        wakeup_record(tmp_path / f"run_{case}.txt", 0.1e-6)
    with pytest.raises(measure.MeasureError, match="supply current"):
        bench.wakeup_times(tmp_path, "run", True)


def test_wakeup_times_need_both_records(tmp_path):
    wakeup_record(tmp_path / "run_low.txt", 0.1e-6)
    with pytest.raises(measure.MeasureError, match="run_high.txt"):
        bench.wakeup_times(tmp_path, "run", False)


@pytest.mark.parametrize("model, transistors, expected", [(1.1, 1.0, 10.0), (1.0, 1.1, 100 / 11)])
def test_error_in_both_orders(model, transistors, expected):
    assert bench.error_pct(model, transistors) == pytest.approx(expected)


def test_error_needs_a_transistor_time():
    with pytest.raises(bench.BenchError):
        bench.error_pct(1.0, 0.0)


def test_decks_write_records_of_their_own():
    assert "wrdata model_wakeup_low.txt" in bench.wakeup_text("model_wakeup")
    assert "wrdata model_wakeup_high.txt" in bench.wakeup_text("model_wakeup")
    assert "wrdata model_mode.txt" in bench.mode_text("model_mode.txt")
