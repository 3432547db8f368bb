import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import fit
from fit import FitError

CASES = Path(__file__).resolve().parent / "cases"

GAIN = 1e5
POLE1 = 50.0
POLE_FREQ = 40e6
POLE_Q = 1.3
SLEW = 4e6
JUMP = 0.05
JUMP_TAU = 10e-9
TAIL_TAU = 30e-9
CUBIC = 4e-12
VDD = 3.3


def write_wrdata(path, axis, *vectors):
    columns = []
    for vector in vectors:
        columns += [axis, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# SYNTHETIC RECORDS

def loop_record(gain=GAIN, pole_freq=POLE_FREQ, q=POLE_Q):
    freq = np.logspace(0, 9, 361)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * pole_freq
    loop = gain / (1 + s / (2 * np.pi * POLE1)) * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
    return freq, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def edge_response(t, slew, jump):
    """Progress of one edge: a jump after half the input edge, slewing, then an exponential tail."""
    delayed = np.clip(t - 0.5 * fit.INPUT_EDGE, 0, None)
    slewing = jump * (1 - np.exp(-delayed / JUMP_TAU)) + slew * t
    knee = 1 - slew * TAIL_TAU
    end = (knee - jump) / slew
    tail = 1 - slew * TAIL_TAU * np.exp(-(t - end) / TAIL_TAU)
    return np.where(t < end, slewing, tail)


def step_record(slew=SLEW, jump=JUMP, directions=fit.DIRECTIONS):
    time = np.arange(0, 22e-6, 0.5e-9)
    vdiff = np.full_like(time, -0.5 * directions[0])
    for start, sign in zip(fit.EDGES, directions):
        after = time >= start
        progress = edge_response(time[after] - start, slew / fit.STEP, jump / fit.STEP)
        vdiff[after] = -0.5 * sign + sign * fit.STEP * progress
    return time, vdiff


def stage_record(cubic=CUBIC):
    out = np.arange(0.05, VDD - 0.05, 0.01)
    deviation = out - fit.OUTPUT_COMMON_MODE
    current = -2.6e-7 - deviation / 2e10 - cubic * deviation ** 3 + 3e-12 * deviation ** 2
    return out, out, current


def sweep_record():
    control = np.arange(-3.7, 3.7001, 0.02)
    voutp = np.clip(VDD / 2 + control / 2, 0.002, VDD - 0.003)
    voutm = np.clip(VDD / 2 - control / 2, 0.002, VDD - 0.003)
    supply = 98e-6 + 1e-6 * np.abs(control)
    return control, voutp, voutm, supply


def write_records(folder):
    write_wrdata(folder / "loop.txt", *loop_record())
    write_wrdata(folder / "step.txt", *step_record())
    axis, out, current = stage_record()
    write_wrdata(folder / "stage.txt", axis, out, current)
    write_wrdata(folder / "sweep.txt", *sweep_record())


# READ-BACK

def test_loop_reads_back_gain_and_poles():
    result = fit.fit_loop(*loop_record())
    assert result["gain_db"] == pytest.approx(100.0, abs=0.05)
    assert result["ugb"] == pytest.approx(GAIN * POLE1, rel=0.02)
    assert result["pole_freq"] == pytest.approx(POLE_FREQ, rel=0.02)
    assert result["pole_q"] == pytest.approx(POLE_Q, rel=0.05)


@pytest.mark.parametrize("pole_freq, q", [(20e6, 0.8), (80e6, 2.0)])
def test_loop_follows_the_pole_pair(pole_freq, q):
    result = fit.fit_loop(*loop_record(pole_freq=pole_freq, q=q))
    assert result["pole_freq"] == pytest.approx(pole_freq, rel=0.02)
    assert result["pole_q"] == pytest.approx(q, rel=0.05)


def test_step_reads_back_slew_and_jump():
    result = fit.fit_step(*step_record())
    assert result["slew_rate"] == pytest.approx(SLEW, rel=0.01)
    assert result["jump"] == pytest.approx(JUMP / 2, rel=0.02)
    assert result["jump_tau"] == pytest.approx(JUMP_TAU, rel=0.1)


def test_step_slew_of_half():
    result = fit.fit_step(*step_record(slew=SLEW / 2, jump=0.0))
    assert result["slew_rate"] == pytest.approx(SLEW / 2, rel=0.01)
    assert result["jump"] == pytest.approx(0.0, abs=1e-3)


def test_stage_reads_back_the_cubic():
    _, out, current = stage_record()
    assert fit.fit_stage(out, current, VDD)["stage_cubic"] == pytest.approx(CUBIC, rel=0.01)


def test_stage_rising_gain_is_taken_as_linear():
    _, out, current = stage_record(cubic=-CUBIC)
    assert fit.fit_stage(out, current, VDD)["stage_cubic"] == 0.0


def test_swing_reads_limits_and_current():
    result = fit.fit_swing(*sweep_record(), VDD)
    assert result["swing_low"] == pytest.approx(0.002, abs=1e-6)
    assert result["swing_high"] == pytest.approx(0.003, abs=1e-6)
    assert result["idd"] == pytest.approx(98e-6, rel=1e-3)


def test_whole_fit_and_model_card(tmp_path):
    write_records(tmp_path)
    parameters = fit.fit(tmp_path, VDD)
    assert parameters["slew_rate"] == pytest.approx(SLEW, rel=0.01)
    assert parameters["cm_ugb"] == pytest.approx(fit.CM_RATIO * parameters["ugb"])
    card = fit.model_card("amp", parameters)
    assert card.startswith(".model amp arudriver ")
    assert all(f" {name}=" in card for name in fit.MODEL_PARAMETERS)


def test_cli_prints_parameters(tmp_path, capsys):
    write_records(tmp_path)
    assert fit.main([str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(100.0, abs=0.05)


# BROKEN RECORDS

@pytest.mark.parametrize("name", ["loop.txt", "step.txt", "stage.txt", "sweep.txt"])
def test_missing_record_fails(tmp_path, name):
    write_records(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(FitError, match=name):
        fit.fit(tmp_path, VDD)


def test_garbled_record_fails(tmp_path):
    write_records(tmp_path)
    shutil.copy(CASES / "model_loop_garbled.txt", tmp_path / "loop.txt")
    with pytest.raises(FitError, match="not numeric"):
        fit.fit(tmp_path, VDD)


def test_cli_fails_on_missing_record(tmp_path, capsys):
    assert fit.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert capsys.readouterr().out == ""


def test_step_in_the_wrong_direction_fails():
    with pytest.raises(FitError, match="expected"):
        fit.fit_step(*step_record(directions=(-1, 1)))


def test_loop_without_phase_crossing_fails():
    freq, mag, phase = loop_record()
    keep = freq < 10e6
    with pytest.raises(FitError, match="-180"):
        fit.fit_loop(freq[keep], mag[keep], phase[keep])


def test_stage_outside_swing_range_fails():
    _, out, current = stage_record()
    keep = out < 1.0
    with pytest.raises(FitError, match="1.5 V"):
        fit.fit_stage(out[keep], current[keep], VDD)


def test_swing_outside_the_supply_fails():
    control, voutp, voutm, supply = sweep_record()
    with pytest.raises(FitError, match="outside the supply"):
        fit.fit_swing(control, voutp, voutm + 0.5, supply, VDD)


def test_undefined_value_fails(tmp_path):
    write_records(tmp_path)
    freq, mag, phase = loop_record()
    mag[5] = math.nan
    write_wrdata(tmp_path / "loop.txt", freq, mag, phase)
    with pytest.raises(FitError, match="non-finite"):
        fit.fit(tmp_path, VDD)
