import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "arudriver.va"


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    target = tmp_path_factory.mktemp("model") / "arudriver.osdi"
    run = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and target.is_file(), run.stdout + run.stderr
    return target


def operating_point(osdi, folder, pd, vos):
    deck = folder / "op.sp"
    deck.write_text(f"""arudriver model at rest in unity feedback

.model amp arudriver vos={vos} idd=90u idd_pd=2n
VDD vdd 0 3.3
VREF vref 0 1.5
VPD pd 0 {pd}
VLP lp 0 0
RSP voutm vinp 50
RSM voutp vinm 50
CLP voutp 0 5p
CLM voutm 0 5p
RLP voutp 0 1g
RLM voutm 0 1g
NDUT vinp vinm voutp voutm vref vdd 0 pd lp amp

.control
pre_osdi {osdi}
op
let vod = v(voutp) - v(voutm)
let ocm = (v(voutp) + v(voutm)) / 2
let supply = -i(vdd)
echo "vod = $&vod"
echo "ocm = $&ocm"
echo "supply = $&supply"
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    assert set(values) == {"vod", "ocm", "supply"}, run.stdout
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("vos", [2e-3, -5e-3])
def test_offset_appears_at_the_output_with_its_sign(osdi, tmp_path, vos):
    # vinp - vinm = -(voutp - voutm) in this loop, so the output settles at -vos.
    values = operating_point(osdi, tmp_path, 0, vos)
    assert values["vod"] == pytest.approx(-vos, rel=0.01)
    assert values["ocm"] == pytest.approx(1.5, abs=1e-3)
    assert values["supply"] == pytest.approx(90e-6, rel=0.01)


def test_power_down_stops_the_supply_current_and_floats_the_outputs(osdi, tmp_path):
    # With the outputs floating, the bench's 1 GOhm loads pull them to 0 V.
    values = operating_point(osdi, tmp_path, 3.3, 0)
    assert values["supply"] == pytest.approx(2e-9, rel=0.1)
    assert abs(values["ocm"]) < 1e-3
