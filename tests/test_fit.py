import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import fit
from fit import FitError

CASES = Path(__file__).resolve().parent / "cases"

VDD = 3.3
SLEW = 4e6
JUMP = 0.05
JUMP_TAU = 10e-9
TAIL_TAU = 30e-9
CUBIC = 4e-12
GM2 = 600e-6
GO = 6e-6

# A small-signal model near the amplifier's own fit at tt
TRUE = dict(fit.SCHEMATIC, gm1=83e-6, c1=0.3e-12, gmc=500e-6, cs=2e-12, co=0.4e-12, g1=2e-8, gm2=GM2, go=GO,
            cm_gm=30e-6, cm_pole=12e6)


def write_wrdata(path, axis, *vectors):
    columns = []
    for vector in vectors:
        columns += [axis, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# SYNTHETIC RECORDS

def loop_record(cload, parameters=TRUE):
    freq = np.logspace(0, 9, 361)
    loop = fit.loop_gain(freq, cload, parameters)
    return freq, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def cm_record(parameters=TRUE):
    freq = np.logspace(0, 9, 361)
    loop = fit.cm_loop_gain(freq, 5e-12, parameters)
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
    vdiff = np.full_like(time, -0.5 * fit.STEP * directions[0])
    for start, sign in zip(fit.EDGES, directions):
        after = time >= start
        progress = edge_response(time[after] - start, slew / fit.STEP, jump / fit.STEP)
        vdiff[after] = -0.5 * fit.STEP * sign + sign * fit.STEP * progress
    return time, vdiff


def stage_record(cubic=CUBIC):
    out = np.arange(0.05, VDD - 0.05, 0.01)
    deviation = out - fit.OUTPUT_COMMON_MODE
    current = -2.6e-7 - deviation / 2e10 - cubic * deviation ** 3 + 3e-12 * deviation ** 2
    return out, out, current


def stage_gate_records(gm2=GM2, go=GO):
    out = np.arange(VDD / 2 - 0.2, VDD / 2 + 0.2001, 0.01)
    open_gate = 0.8 - go / gm2 * (out - VDD / 2)
    loaded_gate = open_gate - (out - VDD / 2) / fit.STAGE_LOAD / gm2
    return out, open_gate, loaded_gate


def limit_record(isource=6e-3, isink=5e-3):
    return np.array([0.35, VDD - 0.35]), np.array([isource, -isink])


def sweep_record():
    control = np.arange(-3.7, 3.7001, 0.02)
    voutp = np.clip(VDD / 2 + control / 2, 0.002, VDD - 0.003)
    voutm = np.clip(VDD / 2 - control / 2, 0.002, VDD - 0.003)
    supply = 98e-6 + 1e-6 * np.abs(control)
    return control, voutp, voutm, supply


def noise_record(white=30e-9, corner=20e3):
    freq = np.logspace(np.log10(13), np.log10(5e6), 22)
    return freq, white * np.sqrt(1 + corner / freq)


def pair_record(shape=1.0, limit=9e-6, slope=9.0):
    vd = np.arange(-0.6, 0.6001, 0.005)
    x = slope * vd
    return vd, -limit * np.tanh(x * (1 + (shape - 1) * x * x / (1 + x * x))) + 2e-7


def input_records(cin=20e-15, cdiff=80e-15):
    freq = np.logspace(4, 6, 21)
    return freq, np.full_like(freq, cin + 2 * cdiff), np.full_like(freq, cin)


def write_records(folder):
    for cload in fit.FIT_LOADS:
        write_wrdata(folder / f"loop_{fit.load_name(cload)}.txt", *loop_record(cload))
    write_wrdata(folder / "cm_loop.txt", *cm_record())
    write_wrdata(folder / "step.txt", *step_record())
    axis, out, current = stage_record()
    write_wrdata(folder / "stage.txt", axis, out, current)
    out, open_gate, loaded_gate = stage_gate_records()
    write_wrdata(folder / "stage_open.txt", out, out, open_gate)
    write_wrdata(folder / "stage_loaded.txt", out, out, loaded_gate)
    write_wrdata(folder / "limit.txt", *limit_record())
    write_wrdata(folder / "sweep.txt", *sweep_record())
    write_wrdata(folder / "pair.txt", *pair_record())
    write_wrdata(folder / "noise_fit.txt", *noise_record())
    freq, dm, cm = input_records()
    write_wrdata(folder / "input_dm.txt", freq, dm)
    write_wrdata(folder / "input_cm.txt", freq, cm)


def fixed():
    return {name: TRUE[name] for name in (*fit.SCHEMATIC, "gm2", "go")}


# READ-BACK

def test_small_signal_model_has_the_amplifier_shape():
    freq, mag, phase = loop_record(5e-12)
    ugb, pm = fit.margins(freq, fit.complex_loop(mag, phase))
    assert 4e6 < ugb < 7e6
    assert 60 < pm < 90
    assert phase[0] > -10


def test_loop_fit_predicts_the_loads_it_never_saw():
    records = {cload: loop_record(cload) for cload in fit.FIT_LOADS}
    result = fit.fit_loop(records, fixed())
    parameters = dict(fixed(), **result)
    assert result["gm1"] == pytest.approx(TRUE["gm1"], rel=0.01)
    assert result["gain_db"] == pytest.approx(20 * math.log10(abs(fit.loop_gain([1e-3], 5e-12, TRUE))[0]), abs=0.1)
    for cload in (2e-12, 50e-12):
        freq = np.logspace(0, 9, 361)
        expected = fit.margins(freq, fit.loop_gain(freq, cload, TRUE))
        got = fit.margins(freq, fit.loop_gain(freq, cload, parameters))
        assert got[0] == pytest.approx(expected[0], rel=0.005)
        assert got[1] == pytest.approx(expected[1], abs=0.2)


def test_loop_fit_reads_a_negative_dc_gain_and_keeps_g1_positive():
    negative = dict(TRUE, g1=-2e-10)
    records = {}
    for cload in fit.FIT_LOADS:
        freq = np.logspace(-3, 9, 481)
        loop = fit.loop_gain(freq, cload, negative)
        phase = np.degrees(np.unwrap(np.angle(loop)))
        phase -= 360 * np.round((phase[0] + 180) / 360)     # as ngspice's cph starts it, near -180
        records[cload] = (freq, 20 * np.log10(np.abs(loop)), phase)
    result = fit.fit_loop(records, fixed())
    assert result["g1"] == pytest.approx(2e-10, rel=0.02)
    assert fit.margins(freq, loop)[1] == pytest.approx(fit.margins(freq, fit.loop_gain(freq, 35e-12, TRUE))[1], abs=0.5)


def test_heavier_load_lowers_the_phase_margin():
    freq = np.logspace(0, 9, 361)
    light = fit.margins(freq, fit.loop_gain(freq, 5e-12, TRUE))[1]
    heavy = fit.margins(freq, fit.loop_gain(freq, 50e-12, TRUE))[1]
    assert heavy < light - 10


def test_cm_fit_reads_back_gain_and_pole():
    result = fit.fit_cm(*cm_record(), TRUE)
    assert result["cm_pole"] == pytest.approx(TRUE["cm_pole"], rel=0.01)
    assert result["cm_gm"] == pytest.approx(TRUE["cm_gm"], rel=0.01)


@pytest.mark.parametrize("pole", [4e6, 40e6])
def test_cm_fit_follows_the_pole(pole):
    result = fit.fit_cm(*cm_record(dict(TRUE, cm_pole=pole)), TRUE)
    assert result["cm_pole"] == pytest.approx(pole, rel=0.01)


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


@pytest.mark.parametrize("gm2, go", [(600e-6, 6e-6), (300e-6, 12e-6)])
def test_stage_reads_back_gm2_and_go(gm2, go):
    out, open_gate, loaded_gate = stage_gate_records(gm2, go)
    result = fit.fit_stage_small_signal(out, open_gate, out, loaded_gate, VDD)
    assert result["gm2"] == pytest.approx(gm2, rel=1e-6)
    assert result["go"] == pytest.approx(go, rel=1e-6)


def test_limits_read_source_and_sink():
    result = fit.fit_limits(*limit_record(6e-3, 4e-3), VDD)
    assert result["isource"] == pytest.approx(6e-3)
    assert result["isink"] == pytest.approx(4e-3)


def test_swing_reads_limits_and_current():
    result = fit.fit_swing(*sweep_record(), VDD)
    assert result["swing_low"] == pytest.approx(0.002, abs=1e-6)
    assert result["swing_high"] == pytest.approx(0.003, abs=1e-6)
    assert result["idd"] == pytest.approx(98e-6, rel=1e-3)


@pytest.mark.parametrize("white, corner", [(30e-9, 20e3), (60e-9, 2e3)])
def test_noise_reads_back_white_and_corner(white, corner):
    result = fit.fit_noise(*noise_record(white, corner))
    assert result["noise_white"] == pytest.approx(white, rel=0.01)
    assert result["noise_corner"] == pytest.approx(corner, rel=0.02)


@pytest.mark.parametrize("shape", [1.0, 1.6])
def test_pair_reads_back_its_shape_against_a_tanh(shape):
    result = fit.fit_pair(*pair_record(shape))
    assert result["pair_shape"] == pytest.approx(shape, rel=0.02)
    assert result["pair_limit"] == pytest.approx(9e-6, rel=0.01)


def test_pair_without_steering_fails():
    vd, _ = pair_record()
    with pytest.raises(FitError, match="steering"):
        fit.fit_pair(vd, np.full_like(vd, 1e-6))


def test_inputs_read_back_both_capacitances():
    result = fit.fit_inputs(*input_records(20e-15, 80e-15))
    assert result["cin"] == pytest.approx(20e-15)
    assert result["cdiff"] == pytest.approx(80e-15)


def test_whole_fit_and_model_card(tmp_path):
    write_records(tmp_path)
    parameters = fit.fit(tmp_path, VDD)
    assert parameters["slew_rate"] == pytest.approx(SLEW, rel=0.01)
    assert parameters["gm2"] == pytest.approx(GM2, rel=1e-6)
    assert parameters["cm_pole"] == pytest.approx(TRUE["cm_pole"], rel=0.02)
    card = fit.model_card("amp", parameters)
    assert card.startswith(".model amp arudriver ")
    assert all(f" {name}=" in card for name in fit.MODEL_PARAMETERS)


def test_cli_prints_parameters(tmp_path, capsys):
    write_records(tmp_path)
    assert fit.main([str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gm1"]) == pytest.approx(TRUE["gm1"], rel=0.01)


# BROKEN RECORDS

RECORDS = ["loop_5p.txt", "loop_35p.txt", "cm_loop.txt", "step.txt", "stage.txt", "stage_open.txt",
           "stage_loaded.txt", "limit.txt", "sweep.txt", "pair.txt", "noise_fit.txt", "input_dm.txt", "input_cm.txt"]


@pytest.mark.parametrize("name", RECORDS)
def test_missing_record_fails(tmp_path, name):
    write_records(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(FitError, match=name):
        fit.fit(tmp_path, VDD)


def test_garbled_record_fails(tmp_path):
    write_records(tmp_path)
    shutil.copy(CASES / "model_loop_garbled.txt", tmp_path / "loop_5p.txt")
    with pytest.raises(FitError, match="not numeric"):
        fit.fit(tmp_path, VDD)


def test_cli_fails_on_missing_record(tmp_path, capsys):
    assert fit.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    assert capsys.readouterr().out == ""


def test_step_in_the_wrong_direction_fails():
    with pytest.raises(FitError, match="expected"):
        fit.fit_step(*step_record(directions=(-1, 1)))


def test_loop_at_one_load_fails():
    with pytest.raises(FitError, match="two loads"):
        fit.fit_loop({5e-12: loop_record(5e-12)}, fixed())


def test_loop_that_never_crosses_unity_fails():
    freq, mag, phase = loop_record(5e-12)
    keep = freq < 1e6
    records = {cload: loop_record(cload) for cload in fit.FIT_LOADS}
    records[5e-12] = (freq[keep], mag[keep], phase[keep])
    with pytest.raises(FitError, match="0 dB"):
        fit.fit_loop(records, fixed())


def test_stage_outside_swing_range_fails():
    _, out, current = stage_record()
    keep = out < 1.0
    with pytest.raises(FitError, match="1.5 V"):
        fit.fit_stage(out[keep], current[keep], VDD)


def test_stage_gate_moving_the_wrong_way_fails():
    out, open_gate, loaded_gate = stage_gate_records()
    with pytest.raises(FitError, match="positive"):
        fit.fit_stage_small_signal(out, open_gate, out, 2 * open_gate - loaded_gate, VDD)


def test_limits_with_the_wrong_sign_fail():
    vforce, iforce = limit_record()
    with pytest.raises(FitError, match="positive"):
        fit.fit_limits(vforce, -iforce, VDD)


def test_limits_without_a_swing_end_fail():
    with pytest.raises(FitError, match="swing ends"):
        fit.fit_limits(np.array([0.35, 1.65]), np.array([6e-3, -5e-3]), VDD)


def test_swing_outside_the_supply_fails():
    control, voutp, voutm, supply = sweep_record()
    with pytest.raises(FitError, match="outside the supply"):
        fit.fit_swing(control, voutp, voutm + 0.5, supply, VDD)


def test_noise_without_a_floor_fails():
    freq, _ = noise_record()
    with pytest.raises(FitError, match="white"):
        fit.fit_noise(freq, 1e-6 / np.sqrt(freq) * (1 - 0.9 * freq / freq.max()))


def test_undefined_value_fails(tmp_path):
    write_records(tmp_path)
    freq, mag, phase = loop_record(5e-12)
    mag[5] = math.nan
    write_wrdata(tmp_path / "loop_5p.txt", freq, mag, phase)
    with pytest.raises(FitError, match="non-finite"):
        fit.fit(tmp_path, VDD)


# BIAS DYNAMICS

WAKE_DELAY = 0.3e-6
WAKE_TAU = 20e-9
LP_DELAY = 2.4e-6
FALL_TAU = 0.2e-6
RISE_TAU = 0.3e-6
RATIO = 0.3
HEAD_START = 0.4
SOURCE = 40e-6
SINK = 10e-6
CASCODE = 4e-6
CASCODE_LAG = 70e-9


def rise(t, start, tau):
    return np.where(t > start, 1 - np.exp(-np.clip(t - start, 0, None) / tau), 0.0)


def bias_records(lag=0.0, surge=0.0, surge_tau=80e-9, wake_tau=WAKE_TAU, surge_lag=0.0):
    """The bias block's two runs as the model's equations give them; lag delays the sink copy's wake,
    and surge adds a start-up surge of that height above the normal bias, surge_lag after the wake."""
    time = np.arange(0, 55e-6, 5e-9)

    def awake(start):
        surging = rise(time, start + surge_lag, 1e-9) * np.exp(-np.clip(time - start - surge_lag, 0, None) / surge_tau)
        return rise(time, start, wake_tau) * (1 + surge * surging)

    share = awake(fit.BIAS_WAKE + WAKE_DELAY) - (1 - RATIO) * rise(time, fit.BIAS_INTO_LP + LP_DELAY, FALL_TAU)
    share = np.where(time > fit.BIAS_OUT_OF_LP, RATIO + (1 - RATIO) * rise(time, fit.BIAS_OUT_OF_LP, RISE_TAU), share)
    lagging = np.where(time < fit.BIAS_INTO_LP, awake(fit.BIAS_WAKE + WAKE_DELAY + lag), share)

    wake_time = np.arange(0, 25e-6, 5e-9)
    charging = LP_DELAY / math.log(2) * math.log(2 - HEAD_START)
    wake_share = (rise(wake_time, fit.BIAS_WAKE + WAKE_DELAY, WAKE_TAU)
                  - (1 - RATIO) * rise(wake_time, fit.BIAS_WAKE + WAKE_DELAY + charging, FALL_TAU))
    return time, SOURCE * share, SINK * lagging, wake_time, SOURCE * wake_share, SINK * wake_share


def test_bias_reads_back_every_time_constant():
    result = fit.fit_bias(*bias_records())
    assert result["wake_delay"] == pytest.approx(WAKE_DELAY, rel=0.05)
    assert result["wake_tau"] == pytest.approx(WAKE_TAU, rel=0.1)
    assert result["lp_delay"] == pytest.approx(LP_DELAY, rel=0.02)
    assert result["mode_fall_tau"] == pytest.approx(FALL_TAU, rel=0.05)
    assert result["mode_rise_tau"] == pytest.approx(RISE_TAU, rel=0.05)
    assert result["lp_ratio"] == pytest.approx(RATIO, rel=0.01)
    assert result["lp_head_start"] == pytest.approx(HEAD_START, abs=0.05)


def test_bias_waits_for_the_later_copy():
    # The amplifier runs once both copies do, so a sink that wakes 0.2 us later sets the delay.
    result = fit.fit_bias(*bias_records(lag=0.2e-6))
    assert result["wake_delay"] == pytest.approx(WAKE_DELAY + 0.2e-6, rel=0.05)


def test_bias_that_lp_does_not_move_fails():
    time, source, sink, wake_time, wake_source, wake_sink = bias_records()
    flat = np.where(time > fit.BIAS_WAKE + 1e-6, SOURCE, source)
    with pytest.raises(FitError, match="lp leaves the bias"):
        fit.fit_bias(time, flat, np.where(time > fit.BIAS_WAKE + 1e-6, SINK, sink), wake_time, wake_source, wake_sink)


def test_bias_running_in_power_down_fails():
    time, source, sink, *wake = bias_records()
    with pytest.raises(FitError, match="power-down"):
        fit.fit_bias(time, source + 0.1 * SOURCE, sink, *wake)


def cascode_record(time, overshoot=0.0):
    """The cascode copies, opening CASCODE_LAG after the bias with a 5 ns rise, and an overshoot of that
    height above their rest current that dies away in 0.1 us."""
    start = fit.BIAS_WAKE + WAKE_DELAY + CASCODE_LAG
    return CASCODE * rise(time, start, 5e-9) * (1 + overshoot * np.exp(-np.clip(time - start, 0, None) / 0.1e-6))


@pytest.mark.parametrize("overshoot", [0, 100])
def test_cascode_reads_back_its_delay(overshoot):
    time = bias_records()[0]
    result = fit.fit_cascode(time, cascode_record(time, overshoot), WAKE_DELAY)
    assert result["cascode_delay"] == pytest.approx(WAKE_DELAY + CASCODE_LAG, abs=5e-9)
    assert result["cascode_tau"] < 10e-9


def test_cascode_passes_over_a_glitch_at_the_pd_edge():
    time = bias_records()[0]
    glitch = np.where((time > fit.BIAS_WAKE) & (time < fit.BIAS_WAKE + 20e-9), 0.2 * CASCODE, 0.0)
    result = fit.fit_cascode(time, cascode_record(time, 100) + glitch, WAKE_DELAY)
    assert result["cascode_delay"] == pytest.approx(WAKE_DELAY + CASCODE_LAG, abs=5e-9)


def test_cascode_never_before_the_bias():
    time = bias_records()[0]
    result = fit.fit_cascode(time, cascode_record(time), WAKE_DELAY + 0.2e-6)
    assert result["cascode_delay"] == WAKE_DELAY + 0.2e-6


def test_cascode_conducting_in_power_down_or_never_fails():
    time = bias_records()[0]
    with pytest.raises(FitError, match="power-down"):
        fit.fit_cascode(time, cascode_record(time) + 0.1 * CASCODE, WAKE_DELAY)
    with pytest.raises(FitError, match="normal mode"):
        fit.fit_cascode(time, 0 * time, WAKE_DELAY)


def test_bias_records_missing_or_garbled_fail(tmp_path):
    time, source, sink, wake_time, wake_source, wake_sink = bias_records()
    write_wrdata(tmp_path / "bias_modes.txt", time, source, sink)
    with pytest.raises(FitError, match="bias_modes.txt"):
        fit.fit_bias_records(tmp_path)
    write_wrdata(tmp_path / "bias_modes.txt", time, source, sink, cascode_record(time))
    with pytest.raises(FitError, match="bias_lp_wake.txt"):
        fit.fit_bias_records(tmp_path)
    shutil.copy(CASES / "model_loop_garbled.txt", tmp_path / "bias_lp_wake.txt")
    with pytest.raises(FitError, match="bias_lp_wake.txt"):
        fit.fit_bias_records(tmp_path)
    write_wrdata(tmp_path / "bias_lp_wake.txt", wake_time, wake_source, wake_sink)
    bias = fit.fit_bias_records(tmp_path)
    assert bias["lp_ratio"] == pytest.approx(RATIO, rel=0.01)
    assert bias["cascode_delay"] == pytest.approx(WAKE_DELAY + CASCODE_LAG, abs=5e-9)


def test_card_holds_both_modes_and_the_bias():
    normal = dict(TRUE, slew_rate=SLEW, pair_shape=1.1, cin=2e-14, cdiff=8e-14, ctail=1e-13, isource=5e-3,
                  isink=4e-3, stage_cubic=0, swing_low=1e-3, swing_high=1e-3, noise_white=3e-8, noise_corner=2e4,
                  idd=97e-6)
    low = {name: value * 0.3 for name, value in normal.items()}
    records = bias_records()
    bias = fit.fit_bias(*records)
    bias.update(fit.fit_cascode(records[0], cascode_record(records[0]), bias["wake_delay"]))
    card = fit.model_card("amp", fit.both_modes(normal, low, bias))
    assert f" gm1={TRUE['gm1']:.6g} " in card
    assert f" gm1_lp={0.3 * TRUE['gm1']:.6g} " in card
    assert " cc_lp=" not in card
    assert all(f" {name}=" in card for name in fit.BIAS_PARAMETERS)


def test_bias_reads_back_the_start_up_surge():
    # The bias steps up within a nanosecond here, so that the peak is the surge's own.
    result = fit.fit_bias(*bias_records(surge=3, wake_tau=1e-9))
    assert result["surge_gain"] == pytest.approx(3, rel=0.1)
    assert result["surge_tau"] == pytest.approx(80e-9, rel=0.15)
    assert fit.fit_bias(*bias_records())["surge_gain"] == 0


def test_bias_starts_the_surge_where_the_record_does():
    result = fit.fit_bias(*bias_records(surge=3, wake_tau=1e-9, surge_lag=50e-9))
    assert result["surge_delay"] == pytest.approx(WAKE_DELAY + 50e-9, abs=5e-9)
    assert result["surge_tau"] == pytest.approx(80e-9, rel=0.15)
    plain = fit.fit_bias(*bias_records())
    assert plain["surge_delay"] == plain["wake_delay"]
