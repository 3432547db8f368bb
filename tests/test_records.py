import math
from pathlib import Path

import numpy as np
import pytest

import records
from records import RecordError


# RUN LOGS

def test_read_log_takes_figures_and_failures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("fit: 95 s\nmodel_10khz_thd_db = -131.5\nstep_0v2_transistors_us = 2.5e-1\n"
                   "failed transistors_1khz: ngspice failed (timestep too small)\n")
    figures, failures = records.read_log(log)
    assert figures == {"model_10khz_thd_db": -131.5, "step_0v2_transistors_us": 0.25}
    assert failures == {"transistors_1khz": "ngspice failed (timestep too small)"}


@pytest.mark.parametrize("text, match", [("model_1khz_thd_db = abc\n", "not a number"),
                                         ("model_1khz_thd_db = nan\n", "not finite")])
def test_read_log_rejects_garbled_figures(tmp_path, text, match):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(RecordError, match=match):
        records.read_log(log)


def test_missing_log_fails_every_case(tmp_path):
    figures, failures = records.corner_log(tmp_path, "model_check", "tt")
    rows = records.model_check_rows("tt", figures, failures)
    assert len(rows) == len(records.SETTLE_CASES)
    assert all(row[-1].startswith("FAIL") and "no run log" in row[-1] for row in rows)


# DISTORTION RECORD

def test_thd_rows_record_values_and_failures():
    figures = {"transistors_10khz_thd_db": -127.0, "transistors_10khz_source_thd_db": -150.0,
               "model_10khz_thd_db": -135.0}
    failures = {"transistors_1khz": "ngspice failed (exit 1)"}
    rows = {(row[1], row[2]): row for row in records.thd_rows("tt", figures, failures)}
    assert len(rows) == 2 * len(records.THD_CASES)
    assert rows[("10000", "transistors")][5:] == ["-127.00", "-150.00", "23.00", "ok"]
    assert rows[("1000", "transistors")][-1] == "failed: ngspice failed (exit 1)"
    assert rows[("10000", "model")][-1] == "failed: not printed"
    assert rows[("1000", "transistors")][4] == "2100"


def test_thd_rows_name_the_fit_when_it_failed():
    rows = records.thd_rows("ss_cold", {}, {"fit": "loop phase never reaches -45 deg"})
    assert all(row[-1] == "failed: fit: loop phase never reaches -45 deg" for row in rows)


# MODEL CHECK RECORD

@pytest.mark.parametrize("transistors, model, expected", [(1.0, 1.1, 10.0), (1.1, 1.0, 100 / 11), (0.5, 1.0, 100.0)])
def test_difference_in_both_orders(transistors, model, expected):
    assert records.difference_pct(transistors, model) == pytest.approx(expected)


def test_difference_needs_a_transistor_time():
    with pytest.raises(RecordError):
        records.difference_pct(0.0, 1.0)


def test_model_check_rows_judge_against_the_agreement():
    figures = {}
    for case, difference in zip(records.SETTLE_CASES, [14.0, 16.0, 15.0, 1.0, 2.0, 3.0]):
        figures.update({f"{case}_transistors_us": 1.0, f"{case}_model_us": 1 + difference / 100,
                        f"{case}_difference_pct": difference})
    failures = {f"{records.SAR_CASE}_model": "sar_5p_model: no sar_5p_model.txt written"}
    verdicts = {row[1]: row[-1] for row in records.model_check_rows("tt", figures, failures)}
    assert verdicts["step_0v2"] == "met"
    assert verdicts["step_0v5"] == "MISSED"
    assert verdicts["step_1v6"] == "met"
    assert verdicts[records.SAR_CASE] == "FAIL (sar_5p_model: no sar_5p_model.txt written)"


# DECKS

def test_step_deck_scales_the_sources_and_the_load():
    text = records.step_text(1.6, "50p", "case.txt")
    assert "VSTP vstp voutm pwl(0 -0.4 {edge1} -0.4 {edge1 + 5n} 0.4 {edge2} 0.4 {edge2 + 5n} -0.4)" in text
    assert "VSTM vstm voutp pwl(0 0.4 {edge1} 0.4 {edge1 + 5n} -0.4 {edge2} -0.4 {edge2 + 5n} 0.4)" in text
    assert "CLP voutp 0 50p" in text and "CLM voutm 0 50p" in text
    assert "wrdata case.txt" in text


def test_sar_deck_holds_the_opposite_code():
    text = records.sar_text("case.txt")
    assert "VSTP vstp voutm 0.25" in text and "VSTM vstm voutp -0.25" in text
    assert "CSP sarp 0 5p ic=1.25" in text and "CSM sarm 0 5p ic=1.75" in text
    assert "ron=200" in text


def test_function_deck_takes_the_frequency_and_the_length():
    text = records.function_text(1e3, 2, "case.txt")
    assert "sin(1.5 0.5 1000)" in text and "sin(1.5 -0.5 1000)" in text
    assert "tran 5n 0.0021 0 5n uic" in text


def test_replace_once_rejects_a_changed_deck(tmp_path):
    with pytest.raises(RecordError, match="exactly one"):
        records.replace_once("VSTP a b 0\nVSTP a b 0\n", "VSTP a b 0", "", tmp_path / "settle.sp")
    with pytest.raises(RecordError, match="exactly one"):
        records.replace_once("", "CLP voutp 0 5p", "", tmp_path / "settle.sp")


# SETTLING OF ONE RECORD

def step_record(tau, step):
    time = np.arange(0, 22e-6, 2e-9)
    vdiff = np.full_like(time, -step / 2)
    for start, sign in zip(records.EDGES, records.DIRECTIONS):
        after = time >= start
        vdiff[after] = sign * step / 2 - sign * step * np.exp(-(time[after] - start) / tau)
    return time, vdiff


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
def test_settling_of_a_step_case(tmp_path, tau):
    time, vdiff = step_record(tau, 1.6)
    path = tmp_path / "case.txt"
    np.savetxt(path, np.column_stack([time, vdiff]), fmt="%.12e")
    expected = tau * math.log(1 / records.BAND)
    assert records.settling("step_1v6", path) == pytest.approx(expected, rel=0.02)


def test_settling_of_a_step_case_rejects_the_wrong_size(tmp_path):
    time, vdiff = step_record(50e-9, 0.5)
    path = tmp_path / "case.txt"
    np.savetxt(path, np.column_stack([time, vdiff]), fmt="%.12e")
    with pytest.raises(Exception, match="expected"):
        records.settling("step_1v6", path)


# WHOLE RECORD

def test_model_check_record_lists_a_missing_corner(tmp_path, monkeypatch):
    def simulate(name, corners, out, jobs):
        folder = Path(out) / "spec" / name / "tt"
        folder.mkdir(parents=True)
        lines = []
        for case in records.SETTLE_CASES:
            lines += [f"{case}_transistors_us = 0.4", f"{case}_model_us = 0.42", f"{case}_difference_pct = 5"]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
        return "signoff sim bench/records.toml model_check", 1, ""

    monkeypatch.setattr(records, "simulate", simulate)
    out = tmp_path / "model_check.txt"
    code = records.main(["model-check", "--corner", "tt,ss_cold", "--work", str(tmp_path / "runs"), "--out", str(out)])
    text = out.read_text()
    assert code == 1
    assert text.startswith("Generated by model/records.py model-check")
    assert text.count("  met") == len(records.SETTLE_CASES)
    assert f"{len(records.SETTLE_CASES)} of {2 * len(records.SETTLE_CASES)} cases missed or failed" in text
    assert "ss_cold step_0v2: FAIL" in text


def test_record_rejects_an_unknown_corner(tmp_path):
    assert records.main(["thd", "--corner", "tt,typical", "--out", str(tmp_path / "thd.csv")]) == 1
    assert not (tmp_path / "thd.csv").exists()
