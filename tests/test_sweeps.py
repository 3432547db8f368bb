import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from sweeps import (SweepError, acquisition_rows, figures, least, operating_point, rejection_curve, rejection_record,  # noqa: E402
                    rejection_rows, rejection_runs, spread, worst_margins)

REJECTION = Path(__file__).resolve().parent / "cases" / "rejection"
PSRR_2 = REJECTION / "spec" / "psrr" / "tt_lp_0.0_sample_2"


def test_figures_reads_named_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nvos_mv = -1.25\nnoise\nocm_error_mv = 3.5e-1\nvos_mv_other = 9\n")
    assert figures(log, ["vos_mv", "ocm_error_mv"]) == {"vos_mv": -1.25, "ocm_error_mv": 0.35}


@pytest.mark.parametrize("text, match", [("vos_mv = 1\n", "no ocm_error_mv"), ("vos_mv = 1\nocm_error_mv = nan\n", "no ocm_error_mv"),
                                         ("vos_mv = abc\nocm_error_mv = 1\n", "not a number"), ("", "no vos_mv")])
def test_figures_rejects_missing_and_garbled(tmp_path, text, match):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SweepError, match=match):
        figures(log, ["vos_mv", "ocm_error_mv"])


def test_figures_rejects_missing_log(tmp_path):
    with pytest.raises(SweepError, match="no run log"):
        figures(tmp_path / "run.log", ["vos_mv"])


def test_spread_known_answer():
    mean, sigma = spread([1.0, -1.0, 3.0, -3.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx((20 / 3) ** 0.5)
    assert spread([2.0, 4.0])[1] == pytest.approx(2 ** 0.5)
    with pytest.raises(SweepError):
        spread([1.0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margins_in_both_orders(order):
    entries = [(70.0, 9.0, "ff_hot", -40), (60.0, 14.0, "tt", 85), (80.0, 20.0, "ss_cold", 27)][::order]
    pm, gm = worst_margins(entries)
    assert pm[2:] == ("tt", 85)
    assert gm[2:] == ("ff_hot", -40)
    with pytest.raises(SweepError):
        worst_margins([])


def test_operating_point_names_the_fallback(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    assert operating_point(log) == "fallback"
    log.write_text("Circuit: x\npm_deg = 80\n")
    assert operating_point(log) == "dc"
    with pytest.raises(SweepError, match="no run log"):
        operating_point(tmp_path / "missing.log")


# REJECTION

def rejection_copy(tmp_path):
    shutil.copytree(REJECTION, tmp_path / "rejection")
    return tmp_path / "rejection"


def test_rejection_runs_read_back():
    runs = rejection_runs(REJECTION, "cmrr", corners=["tt"], count=3)
    assert sorted(runs) == [("tt", 0), ("tt", 1)]
    assert runs[("tt", 0)] == {1: (100.0, False), 2: (105.0, False), 3: (96.0, False)}
    assert runs[("tt", 1)][2] == (88.0, True)


@pytest.mark.parametrize("change, match", [
    (lambda root: shutil.rmtree(root / "spec" / "psrr" / "tt_lp_1.0_sample_3"), "lp = 1: 2 samples, 1 to 3 expected"),
    (lambda root: shutil.copytree(root / "spec" / "psrr" / "tt_lp_0.0_sample_1", root / "spec" / "psrr" / "tt_lp_0.0_sample_4"),
     "lp = 0: 4 samples"),
    (lambda root: (root / "spec" / "psrr" / "tt_lp_0.5_sample_1").mkdir(), "not a sample of the sweep"),
    (lambda root: (root / "spec" / "psrr" / "ss_cold_lp_0.0_sample_1").mkdir(), "not a sample of the sweep"),
    (lambda root: (root / "spec" / "psrr" / "tt").mkdir(), "not a sample of the sweep"),
    (lambda root: (root / "spec" / "psrr" / "tt_lp_0.0_sample_1" / "run.log").unlink(), "no run log"),
    (lambda root: shutil.rmtree(root / "spec" / "psrr"), "no runs"),
])
def test_rejection_runs_refuses_an_incomplete_sweep(tmp_path, change, match):
    root = rejection_copy(tmp_path)
    change(root)
    with pytest.raises(SweepError, match=match):
        rejection_runs(root, "psrr", corners=["tt"], count=3)


def test_rejection_runs_refuses_samples_without_mismatch(tmp_path):
    root = rejection_copy(tmp_path)
    for sample, value in ((1, "80"), (3, "78.25")):
        log = root / "spec" / "psrr" / f"tt_lp_1.0_sample_{sample}" / "run.log"
        text = log.read_text()
        assert f"psrr_10k_db = {value}\n" in text
        log.write_text(text.replace(f"psrr_10k_db = {value}\n", "psrr_10k_db = 75.5\n"))
    with pytest.raises(SweepError, match="lp = 1: every sample gave psrr_10k_db = 75.5"):
        rejection_runs(root, "psrr", corners=["tt"], count=3)


def test_rejection_rows_known_answer():
    runs = {bench: rejection_runs(REJECTION, bench, corners=["tt"], count=3) for bench in ("psrr", "cmrr")}
    rows = rejection_rows(runs, corners=["tt"])
    assert rows[0] == ["tt", "0", "90.000", "5.000", "85.000", "100.333", "4.509", "96.000", "0"]
    assert rows[1][:2] == ["tt", "1"] and rows[1][4] == "75.500" and rows[1][7] == "88.000" and rows[1][8] == "1"


@pytest.mark.parametrize("order", [1, -1])
def test_least_in_both_orders(order):
    samples = dict([(1, (90.0, False)), (2, (85.0, True)), (3, (85.0, False)), (4, (95.0, False))][::order])
    assert least(samples) == (2, 85.0)
    with pytest.raises(SweepError):
        least({})


def test_rejection_curve_read_back():
    frequency, rejection_db = rejection_curve(PSRR_2, "psrr", 85.0)
    assert list(frequency) == [100, 1e3, 1e4, 1e5, 1e6, 1e7]
    assert rejection_db[2] == 85.0 and rejection_db[-1] == 35.0


@pytest.mark.parametrize("old, new, stated, match", [
    ("1.0000000000e+04  8.5000000000e+01", "1.0000000000e+04  8.6000000000e+01", 85.0, "86 dB at 10000 Hz, run.log 85 dB"),
    ("1.0000000000e+04", "2.0000000000e+04", 85.0, "no point at 10000 Hz"),
    (" 1.0000000000e+07  3.5000000000e+01 \n", "", 85.0, "100 to 1e\\+06 Hz"),
    ("8.5000000000e+01", "8.5000000000e+01x", 85.0, "not numeric"),
])
def test_rejection_curve_refuses_another_run(tmp_path, old, new, stated, match):
    text = (PSRR_2 / "psrr.txt").read_text()
    assert old in text
    (tmp_path / "psrr.txt").write_text(text.replace(old, new, 1))
    with pytest.raises(SweepError, match=match):
        rejection_curve(tmp_path, "psrr", stated)


def test_rejection_record_matches_the_plot_cases():
    generator = (REJECTION.parent / "plots" / "rejection_tt.csv").read_text().splitlines()[0]
    lines, curves = rejection_record(REJECTION, generator, "the schematics (--schematic)", corners=["tt"], count=3)
    assert lines[1].startswith("3 mismatch samples of each bench at every corner in both modes on the schematics (--schematic), 12 runs")
    assert "least psrr_10k_db 75.50 at tt, lp = 1; least cmrr_10k_db 88.00 at tt, lp = 1; 1 of 12 runs" in lines[1]
    assert lines[3:] == ["tt,0,90.000,5.000,85.000,100.333,4.509,96.000,0", "tt,1,77.917,2.268,75.500,89.667,1.528,88.000,1"]
    assert curves == (REJECTION.parent / "plots" / "rejection_tt.csv").read_text().splitlines()


def acquisition_case(out, corner, gain, lp, text):
    folder = out / "spec" / "pga_acquire" / f"{corner}_gain_{float(gain)}_lp_{float(lp)}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_acquisition_rows_in_case_order(tmp_path):
    acquisition_case(tmp_path, "ss_cold", 8, 1, "tracking_us = 2.86\nchannel_us = 8.45\n")
    acquisition_case(tmp_path, "tt", 8, 1, "Note: Transient op started\ntracking_us = 2.46\nchannel_us = 6.56\n")
    acquisition_case(tmp_path, "tt", 1, 0, "tracking_us = 0.18\nchannel_us = 0.75\n")
    with pytest.raises(SweepError, match="not a case"):
        acquisition_rows(tmp_path, ["tt"], [1, 8], [0, 1])
    shutil.rmtree(tmp_path / "spec" / "pga_acquire" / "ss_cold_gain_8.0_lp_1.0")
    with pytest.raises(SweepError, match="missing"):
        acquisition_rows(tmp_path, ["tt"], [1, 8], [0, 1])
    acquisition_case(tmp_path, "tt", 1, 1, "tracking_us = 0.64\nchannel_us = 2.67\n")
    acquisition_case(tmp_path, "tt", 8, 0, "tracking_us = 0.63\nchannel_us = 2.03\n")
    rows = acquisition_rows(tmp_path, ["tt"], [1, 8], [0, 1])
    assert rows == [("tt", 0, 1, 0.18, 0.75, "dc"), ("tt", 0, 8, 0.63, 2.03, "dc"),
                    ("tt", 1, 1, 0.64, 2.67, "dc"), ("tt", 1, 8, 2.46, 6.56, "fallback")]


def test_acquisition_rows_reject_a_garbled_log(tmp_path):
    acquisition_case(tmp_path, "tt", 1, 0, "tracking_us = 0.18\nchannel_us = failed\n")
    with pytest.raises(SweepError, match="not a number"):
        acquisition_rows(tmp_path, ["tt"], [1], [0])
