import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from sweeps import SweepError, figures, operating_point, spread, worst_margins  # noqa: E402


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
