import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from stress import StressError, assignments, bench_cases, build_deck, check_lp, check_plots, evaluate  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "stress" / "lp_runs.sp"
CORNER = {"name": "tt", "process": "typ", "temp": 27, "vdd": 3.3}


@pytest.fixture(autouse=True)
def pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "variant.sp"
    path.write_text(text.replace(old, new))
    return path


# EXPRESSIONS

def test_evaluate_arithmetic():
    params = {"lp": "1", "edge": "{12u + lp * 18u}", "half": "edge / 2"}
    assert evaluate("{22u + lp * 28u}", params) == pytest.approx(50e-6)
    assert evaluate("{-(2 + 3) * 2meg}", params) == pytest.approx(-10e6)
    assert evaluate("'half + 1n'", params) == pytest.approx(15.001e-6)
    assert evaluate("10m", {}) == pytest.approx(0.01)


@pytest.mark.parametrize("text, match", [("{later + 1u}", "unknown parameter"), ("{max(1u, 2u)}", "function"),
                                         ("{2u ** 2}", "cannot evaluate"), ("{1u +}", "cannot evaluate"),
                                         ("{(1u + 2u}", "parentheses"), ("{1u / 0}", "division"),
                                         ("{loop}", "itself"), ("{}", "empty")])
def test_evaluate_refuses(text, match):
    with pytest.raises(StressError, match=match):
        evaluate(text, {"loop": "{loop + 1}"})


def test_assignments_split_at_names():
    assert assignments("a=1 b = {a * 2} c='b+1'", "deck") == {"a": "1", "b": "{a * 2}", "c": "'b+1'"}
    with pytest.raises(StressError):
        assignments("1u", "deck")


# DECKS

@pytest.mark.parametrize("lp, stops", [(0, [21e-6, 25e-6, 12e-6]), (1, [31e-6, 35e-6, 12e-6]),
                                       (None, [21e-6, 25e-6, 12e-6])])
def test_top_level_tran_runs_at_each_lp(lp, stops):
    deck, runs = build_deck(CASE, CORNER, lp)
    assert [run["stop"] for run in runs] == pytest.approx(stops)
    assert [run["label"] for run in runs] == ["FIRST RUN", "LONGER HOLD", "OWN TRAN"]
    assert [run["command"] for run in runs] == [".tran 5n {stop + hold} 0 5n uic"] * 2 + ["tran 5n 12u 0 5n uic"]

    for number, keyword in enumerate(["run", "run", "tran"], 1):
        position = deck.index(f"write run{number}.raw")
        assert deck[position - 1].split()[0] == keyword
        assert deck[position + 1] == f"echo stress_plot {number} $curplot"
    assert "save all" in deck
    assert not any(line.startswith("wrdata") for line in deck)


def test_lp_is_restated_after_the_deck_params():
    deck, _ = build_deck(CASE, CORNER, 1)
    assert deck[-2:] == [".param lp=1", ".end"]
    assert deck.index(".param lp = 0") < deck.index(".endc") < len(deck) - 2
    assert ".param lp=" not in "\n".join(build_deck(CASE, CORNER, None)[0])


@pytest.mark.parametrize("old, new, match", [
    ("{stop + hold}", "{stop + later}", "stop time.*unknown parameter"),
    ("{stop + hold}", "{stop * lp ? 1 : 2}", "stop time.*cannot evaluate"),
    (".tran 5n {stop + hold} 0 5n uic", ".tran 5n", "without a stop time"),
    (".tran 5n {stop + hold} 0 5n uic", "", "run with no top-level .tran"),
    ("tran 5n 12u 0 5n uic", "tran 5n {stop} 0 5n uic", "numeric stop time"),
    ("alterparam hold = 5u", "alterparam hold = 5u + 1u", "unread alterparam"),
    ("* OWN TRAN", "repeat 2", "repeat"),
    (".end\n", "", "no .end"),
])
def test_unreadable_decks_fail(tmp_path, old, new, match):
    with pytest.raises(StressError, match=match):
        build_deck(variant(tmp_path, old, new), CORNER, 1)


def test_alterparam_waits_for_reset(tmp_path):
    _, runs = build_deck(variant(tmp_path, "reset\n", ""), CORNER, 0)
    assert [run["stop"] for run in runs] == pytest.approx([21e-6, 21e-6, 12e-6])


def test_restating_lp_needs_its_param(tmp_path):
    with pytest.raises(StressError, match="no .param lp"):
        build_deck(variant(tmp_path, ".param lp = 0\n", ""), CORNER, 1)


def test_bench_that_drives_lp_runs_once():
    cases = bench_cases(["settle", "mode"], [0, 1])
    assert [(case["name"], case["lp"]) for case in cases] == [("settle.lp0", 0), ("settle.lp1", 1), ("mode", None)]


# RUN CHECKS

def test_every_run_leaves_its_own_plot():
    check_plots("Circuit: x\nstress_plot 1 tran1\nnoise\nstress_plot 2 tran2\n", 2, "case")
    with pytest.raises(StressError, match="share a plot"):
        check_plots("stress_plot 1 tran1\nstress_plot 2 tran1\n", 2, "case")
    with pytest.raises(StressError, match="1 of 2 runs"):
        check_plots("stress_plot 1 tran1\n", 2, "case")


def test_lp_node_follows_the_case():
    voltages = {"vdd": np.array([0.0, 3.3]), "lp": np.array([0.0, 3.3])}
    check_lp(voltages, 1, "case")
    with pytest.raises(StressError, match="asks for 0.000 V"):
        check_lp(voltages, 0, "case")
    with pytest.raises(StressError, match="no lp"):
        check_lp({"vdd": voltages["vdd"]}, 1, "case")
