import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from cell import ACTIV, OXIDE_GAP, Cell, place_from, read_subcircuit, thick_oxide, transistor, um, unit  # noqa: E402

PAIR = ROOT / "tests/cases/cell/thin_and_thick.spice"


def test_thin_oxide_devices_are_read():
    ports, devices = read_subcircuit(PAIR)
    assert ports == ["a", "b", "vss"]
    assert devices["XML"].model == "sg13_lv_nmos"
    assert (devices["XML"].width, devices["XML"].length, devices["XML"].fingers) == (1.0, 0.13, 2)


def drawn(thin_x):
    """The thick device at the origin and the thin one with its Activ from thin_x. Returns the cell and the thin
    device's Activ box."""
    cell = Cell("pair", PAIR)
    thick, thin = unit(cell.devices["XMH"]), unit(cell.devices["XML"], 2)
    for one in (thick, thin):
        transistor(cell, one)
    place_from(cell, [thick], 0, 0)
    place_from(cell, [thin], thin_x, 0)
    return cell, (thin_x, 0, thin_x + thin.width, thin.device.width)


def test_without_thin_parts_the_oxide_is_every_activ_enlarged():
    cell = Cell("pair", PAIR)
    thick = unit(cell.devices["XMH"])
    transistor(cell, thick)
    place_from(cell, [thick], 0, 0)
    activ = cell.top.dbbox_per_layer(cell.layout.layer(*ACTIV))
    assert thick_oxide(cell).to_dtype(0.001) == activ.enlarged(1.0, 1.0)


def test_oxide_keeps_clear_of_a_thin_device():
    cell, (x0, y0, x1, y1) = drawn(10.0)
    oxide = thick_oxide(cell, [(x0 - 1, y0 - 1, x1 + 1, y1 + 1)])
    assert oxide.right <= um(x0 - 1 - OXIDE_GAP)


def test_oxide_refuses_a_thin_device_too_near():
    cell, box = drawn(1.5)
    with pytest.raises(ValueError, match="ThickGateOx"):
        thick_oxide(cell, [box])
