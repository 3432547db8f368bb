import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from cell import link_ohms  # noqa: E402


def test_link_ohms_of_the_upper_layers():
    assert link_ohms([("TopMetal1", 21, 1)]) == pytest.approx(0.441)
    assert link_ohms([("TopMetal2", 10, 2)]) == pytest.approx(0.075)
    assert link_ohms([("Metal4", 3, 1), ("Metal5", 1, 1)]) == pytest.approx(0.412)
    assert link_ohms(vias=[("Via3", 10), ("Via4", 20)]) == pytest.approx(3.0)
    assert link_ohms(vias=[("TopVia1", 8), ("TopVia2", 2)]) == pytest.approx(1.6)


# DRAWN LINKS
# The string ends' links to the amplifier outputs add to Rf, and neither LVS nor the capacitance-only extraction
# sees them, so the drawing's own figures are held here. The script reads build/gds, which make gds writes.
def test_output_links_under_half_an_ohm_and_summing_nodes_equal(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/arudriver_pga.py"), str(tmp_path / "arudriver_pga.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    links = {name: float(ohms) for name, ohms in re.findall(r"^link (\S+) = ([0-9.]+) Ohm", result.stdout, re.M)}
    assert set(links) == {"voutp", "voutm"}
    assert max(links.values()) < 0.5
    assert links["voutp"] == pytest.approx(links["voutm"], abs=1e-3)
    vinp, vinm = map(float, re.search(r"^summing nodes = ([0-9.]+) and ([0-9.]+) um", result.stdout, re.M).groups())
    assert vinp == pytest.approx(vinm, abs=0.1)
