import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from cell import link_ohms  # noqa: E402


def test_netlist_is_the_generators_output():
    result = subprocess.run([sys.executable, str(ROOT / "spice/aru_gain.py"), "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# LINK RESISTANCE
def test_link_ohms_known_answers():
    assert link_ohms([("Metal1", 10, 1)]) == pytest.approx(1.35)
    assert link_ohms([("Metal2", 4, 2)]) == pytest.approx(0.206)
    assert link_ohms([("Metal2", 2, 4)], [("Via1", 8)]) == pytest.approx(0.0515 + 2.5)
    assert link_ohms(vias=[("Via1", 4), ("Via1", 2)]) == pytest.approx(15.0)


def test_link_ohms_refuses_bad_input():
    with pytest.raises(KeyError):
        link_ohms([("Metal9", 1, 1)])
    with pytest.raises(ValueError):
        link_ohms([("Metal1", 1, 0)])
    with pytest.raises(ValueError):
        link_ohms([("Metal1", -1, 1)])
    with pytest.raises(ValueError):
        link_ohms(vias=[("Via1", 0)])


# DRAWN LINKS
# Neither LVS nor the capacitance-only extraction sees these, so the drawing's own figures are held here.
def test_links_outside_the_units_under_half_an_ohm(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/aru_gain.py"), str(tmp_path / "aru_gain.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    links = {name: float(ohms) for name, ohms in re.findall(r"^link (\S+) = ([0-9.]+) Ohm", result.stdout, re.M)}
    between_rows = {f"{side}{units}" for side in "pm" for units in (15, 30, 45, 60, 75)}
    assert set(links) == {"ainp", "ainm", "voutp", "voutm"} | between_rows
    assert max(links.values()) < 0.5
