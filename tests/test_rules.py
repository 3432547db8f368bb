import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))

from rules import RuleError, judge, main  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL_LAYERS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


def draw(path, *shapes, cells=("case",)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cells[0])
    for name in cells[1:]:
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def by_rule(results):
    return {result.rule: result for result in results}


def failing(results):
    return {result.rule for result in results if not result.passed}


def run_cli(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# LU.B

def tie_case(path, *extra):
    return draw(path,
                (ACTIV, -1, -10, 0, 10), (PSD, -1.2, -10.2, 0.2, 10.2),
                (METAL1, -0.9, -9, -0.1, 9),
                *extra)


def test_n_plus_15_um_from_a_tie_passes(tmp_path):
    result = by_rule(judge(tie_case(tmp_path / "near.gds", (ACTIV, 14, -1, 15, 1))))["LU.b"]
    assert result.passed
    assert result.figure == pytest.approx(15.0, abs=0.01)


def test_n_plus_25_um_from_a_tie_fails(tmp_path):
    results = judge(tie_case(tmp_path / "far.gds", (ACTIV, 24, -1, 25, 1)))
    result = by_rule(results)["LU.b"]
    assert failing(results) == {"LU.b"}
    assert result.figure == pytest.approx(25.0, abs=0.01)
    assert result.places == ["(24.000, -1.000) to (25.000, 1.000) um"]


def test_every_part_of_a_long_n_plus_area_is_measured(tmp_path):
    result = by_rule(judge(tie_case(tmp_path / "long.gds", (ACTIV, 5, -1, 25, 1))))["LU.b"]
    assert not result.passed
    assert result.figure == pytest.approx(25.0, abs=0.01)
    left = float(result.places[0].split(",")[0].strip("("))
    assert left == pytest.approx(20.0, abs=0.01)


def test_n_plus_inside_nwell_is_exempt(tmp_path):
    path = tie_case(tmp_path / "nwell.gds", (ACTIV, 14, -1, 15, 1),
                    (ACTIV, 39, -1, 40, 1), (NWELL, 37, -3, 42, 3))
    result = by_rule(judge(path))["LU.b"]
    assert result.passed
    assert result.figure == pytest.approx(15.0, abs=0.01)


def test_n_plus_without_any_tie_fails(tmp_path):
    path = draw(tmp_path / "untied.gds", (ACTIV, 0, 0, 1, 1), (METAL1, 0.1, 0.1, 0.9, 0.9))
    result = by_rule(judge(path))["LU.b"]
    assert not result.passed
    assert result.count == 1


def test_p_plus_gate_outside_nwell_cannot_be_judged(tmp_path):
    path = tie_case(tmp_path / "stray.gds", (ACTIV, 5, -1, 6, 1), (PSD, 4.8, -1.2, 6.2, 1.2),
                    (GATPOLY, 5.4, -1.5, 5.6, 1.5))
    with pytest.raises(RuleError, match="outside NWell"):
        judge(path)


# WIDE-METAL SPACING

def line_pair(path, layer, width, length, space, neighbour_width, neighbour_length=None, *extra):
    neighbour_left = width + space
    return draw(path, (layer, 0, 0, width, length),
                (layer, neighbour_left, 0, neighbour_left + neighbour_width, neighbour_length or length),
                *extra)


SPACING_CASES = [
    # rule, layer, wide line width and length, neighbour width, space
    ("M1.e", METAL1, 0.5, 5, 0.16, 0.22),
    *[(f"M{number}.e", METAL_LAYERS[number], 0.5, 5, 0.2, 0.24) for number in range(2, 6)],
    ("M1.f", METAL1, 12, 20, 0.5, 0.6),
    ("M3.f", METAL_LAYERS[3], 12, 20, 0.5, 0.6),
    ("TM2.bR", TOPMETAL2, 6, 60, 2, 5.0),
]


@pytest.mark.parametrize("rule, layer, width, length, neighbour, space", SPACING_CASES)
def test_space_just_above_the_bar_passes(tmp_path, rule, layer, width, length, neighbour, space):
    results = judge(line_pair(tmp_path / "wide.gds", layer, width, length, space + 0.005, neighbour))
    assert failing(results) == set()
    assert by_rule(results)[rule].figure == pytest.approx(space + 0.005, abs=1e-6)


@pytest.mark.parametrize("rule, layer, width, length, neighbour, space", SPACING_CASES)
def test_space_just_below_the_bar_fails(tmp_path, rule, layer, width, length, neighbour, space):
    results = judge(line_pair(tmp_path / "wide.gds", layer, width, length, space - 0.005, neighbour))
    result = by_rule(results)[rule]
    assert failing(results) == {rule}
    assert result.count == 1
    assert result.figure == pytest.approx(space - 0.005, abs=1e-6)


NOT_COVERED_CASES = [
    # rule, layer, width, length, space, neighbour width and length
    ("M1.e", METAL1, 0.3, 5, 0.19, 0.3, 5),  # neither line wider than 0.3 um
    ("M1.e", METAL1, 0.5, 5, 0.19, 0.3, 1.0),  # parallel run of exactly 1 um
    ("M4.e", METAL_LAYERS[4], 0.39, 5, 0.22, 0.39, 5),
    ("M2.f", METAL_LAYERS[2], 10, 20, 0.3, 0.5, 20),
    ("M2.f", METAL_LAYERS[2], 12, 20, 0.3, 0.5, 10),
    ("TM2.bR", TOPMETAL2, 5, 60, 3, 5, 60),
    ("TM2.bR", TOPMETAL2, 6, 60, 3, 2, 50),
]


@pytest.mark.parametrize("rule, layer, width, length, space, neighbour, neighbour_length",
                         NOT_COVERED_CASES)
def test_lines_the_rule_does_not_cover_pass(tmp_path, rule, layer, width, length, space, neighbour,
                                            neighbour_length):
    path = line_pair(tmp_path / "narrow.gds", layer, width, length, space, neighbour, neighbour_length)
    results = judge(path)
    assert failing(results) == set()
    assert by_rule(results)[rule].count == 0


def test_topmetal2_under_ind_is_not_checked(tmp_path):
    path = line_pair(tmp_path / "ind.gds", TOPMETAL2, 6, 60, 3, 2, None, (IND, -1, -1, 7, 61))
    assert failing(judge(path)) == set()


def test_notch_of_a_wide_line_is_a_space(tmp_path):
    path = draw(tmp_path / "notch.gds", (METAL1, 0, 0, 0.5, 5), (METAL1, 0.7, 0, 0.9, 5),
                (METAL1, 0, 5, 0.9, 5.5))
    result = by_rule(judge(path))["M1.e"]
    assert not result.passed
    assert result.figure == pytest.approx(0.2, abs=1e-6)


# FILES THAT CANNOT BE JUDGED

def test_missing_file_cannot_be_judged(tmp_path):
    with pytest.raises(RuleError, match="no such file"):
        judge(tmp_path / "absent.gds")


def test_empty_file_cannot_be_judged(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(RuleError, match="empty file"):
        judge(path)


@pytest.mark.parametrize("cut", ["half", "text"])
def test_garbled_file_cannot_be_judged(tmp_path, cut):
    good = tie_case(tmp_path / "good.gds", (ACTIV, 14, -1, 15, 1)).read_bytes()
    path = tmp_path / "garbled.gds"
    path.write_bytes(good[:len(good) // 2] if cut == "half" else b"not a layout\n" * 20)
    with pytest.raises(RuleError, match="not readable"):
        judge(path)


def test_layout_without_a_cell_cannot_be_judged(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    with pytest.raises(RuleError, match="0 top cells"):
        judge(path)


def test_two_top_cells_cannot_be_judged(tmp_path):
    path = draw(tmp_path / "two.gds", (METAL1, 0, 0, 1, 1), cells=("case", "other"))
    with pytest.raises(RuleError, match="2 top cells"):
        judge(path)


def test_cell_with_nothing_drawn_cannot_be_judged(tmp_path):
    path = draw(tmp_path / "bare.gds", (NWELL, 0, 0, 5, 5))
    with pytest.raises(RuleError, match="nothing on"):
        judge(path)


def test_devices_without_metal1_cannot_be_judged(tmp_path):
    path = draw(tmp_path / "nometal.gds", (ACTIV, 0, 0, 1, 1), (METAL_LAYERS[2], 0, 0, 1, 1))
    with pytest.raises(RuleError, match="no Metal1"):
        judge(path)


# COMMAND LINE

def test_command_line(tmp_path):
    near = tie_case(tmp_path / "near.gds", (ACTIV, 14, -1, 15, 1))
    far = tie_case(tmp_path / "far.gds", (ACTIV, 24, -1, 25, 1))

    passed = run_cli(near)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert len([line for line in passed.stdout.splitlines() if line.startswith("case ")]) == 12
    assert passed.stdout.splitlines()[-1] == "RULES PASS: 1 cells"

    failed = run_cli(near, far)
    assert failed.returncode == 1
    assert "LU.b    FAIL  worst N+ Activ to substrate tie 25.00" in failed.stdout
    assert "(24.000, -1.000) to (25.000, 1.000) um" in failed.stdout

    broken = run_cli(near, tmp_path / "absent.gds")
    assert broken.returncode == 2
    assert "no such file" in broken.stdout

    assert run_cli().returncode == 2
    assert main([str(near)]) == 0
