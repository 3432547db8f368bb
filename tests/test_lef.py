import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "lef"
sys.path.insert(0, str(ROOT / "layout"))

from lef import main  # noqa: E402

METAL1, METAL2, METAL4, TOP_METAL2 = (8, 0), (10, 0), (50, 0), (134, 0)
TEXT = 25


def draw(path):
    """A block with in on Metal4, out on Metal2 and vdd on TopMetal2, a bare Metal1 wire, a second Metal4 piece
    away from the in label, and a leaf cell whose own label must not become a pin."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    leaf = layout.create_cell("leaf")

    def box(cell, layer, *corners):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))

    def label(cell, layer, text, x, y):
        cell.shapes(layout.layer(layer[0], TEXT)).insert(db.DText(text, x, y))

    box(top, METAL4, -1.0, 0.0, -0.7, 10.0)
    label(top, METAL4, "in", -0.85, 9.9)
    box(top, METAL4, 2.0, 0.0, 2.3, 10.0)
    box(top, METAL2, 4.0, 1.0, 6.0, 1.3)
    label(top, METAL2, "out", 5.0, 1.15)
    box(top, TOP_METAL2, -1.0, 11.0, 8.0, 14.0)
    label(top, TOP_METAL2, "vdd", 0.0, 12.5)
    box(top, METAL1, 0.0, 2.0, 3.0, 2.16)
    box(leaf, METAL1, 0.0, 0.0, 1.0, 1.0)
    label(leaf, METAL1, "in", 0.5, 0.5)
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(5.0, 5.0)))
    layout.write(str(path))
    return path


def build(tmp_path, spice="block.spice"):
    out = tmp_path / "block.lef"
    main(["--cell", "block", "--gds", str(draw(tmp_path / "block.gds")), "--spice", str(CASE / spice), "--out", str(out)])
    return out.read_text()


def section(text, start, end):
    return re.search(rf"(?ms)^\s*{start}\n(.*?)^\s*{end}\n", text).group(1)


def test_pin_on_its_labelled_metal(tmp_path):
    text = build(tmp_path)
    pin = section(text, "PIN in", "END in")
    assert "DIRECTION INPUT ;" in pin
    assert re.findall(r"LAYER (\S+) ;", pin) == ["Metal4"]
    assert re.findall(r"RECT ([^;]*);", pin) == ["-1.000 0.000 -0.700 10.000 "]
    assert "LAYER Metal2 ;\n        RECT 4.000 1.000 6.000 1.300 ;" in section(text, "PIN out", "END out")
    assert "USE POWER ;" in section(text, "PIN vdd", "END vdd")
    assert re.findall(r"PIN (\S+)", text) == ["in", "out", "vdd"]


def test_outline_holds_every_shape(tmp_path):
    text = build(tmp_path)
    assert "ORIGIN 1.000 0.000 ;" in text
    assert "SIZE 9.000 BY 14.000 ;" in text


def test_other_metal_is_obstruction(tmp_path):
    obstructions = section(build(tmp_path), "OBS", "END")
    assert "LAYER Metal4 ;\n      RECT 2.000 0.000 2.300 10.000 ;" in obstructions
    assert "RECT 0.000 2.000 3.000 2.160 ;" in obstructions
    assert "RECT 5.000 5.000 6.000 6.000 ;" in obstructions
    assert "-1.000 0.000" not in obstructions


def test_port_without_label_fails(tmp_path):
    out = tmp_path / "block.lef"
    out.write_text("stale\n")
    with pytest.raises(SystemExit, match="port lp of block has no label"):
        build(tmp_path, "block_lp.spice")
    assert not out.exists()
