import math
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


def bias_run(osdi, folder, surge_gain=0):
    deck = folder / "bias.sp"
    deck.write_text(f"""arudriver model's bias through a wake-up and both lp edges

.model amp arudriver idd=100u idd_lp=30u idd_pd=2n wake_delay=0.3u wake_tau=10n surge_gain={surge_gain}
+ surge_tau=50n lp_delay=2u lp_head_start=0 mode_fall_tau=0.2u mode_rise_tau=0.3u lp_ratio=0.3
VDD vdd 0 3.3
VREF vref 0 1.5
VPD pd 0 pwl(0 3.3 1u 3.3 1.005u 0)
VLP lp 0 pwl(0 0 5u 0 5.005u 3.3 15u 3.3 15.005u 0)
RSP voutm vinp 50
RSM voutp vinm 50
CLP voutp 0 5p
CLM voutm 0 5p
NDUT vinp vinm voutp voutm vref vdd 0 pd lp amp

.control
pre_osdi {osdi}
tran 5n 20u 0 5n
let supply = -i(vdd)
meas tran woken when supply=50u rise=1
meas tran switched when supply=65u fall=1
meas tran back when supply=65u rise=2
meas tran normal find supply at=4.9u
meas tran low find supply at=14.9u
meas tran peak max supply from=1u to=2u
echo "woken = $&woken"
echo "switched = $&switched"
echo "back = $&back"
echo "normal = $&normal"
echo "low = $&low"
echo "peak = $&peak"
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and "failed" not in run.stdout, run.stdout + run.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    return {name: float(value) for name, value in values.items()}


def test_bias_wakes_after_its_delay_and_switches_mode_after_the_gate_charges(osdi, tmp_path):
    values = bias_run(osdi, tmp_path)
    assert values["normal"] == pytest.approx(100e-6, rel=0.01)
    assert values["low"] == pytest.approx(30e-6, rel=0.02)
    # pd falls at 1 us: wake_delay and half a wake_tau
    assert values["woken"] == pytest.approx(1e-6 + 0.3e-6 + 0.7 * 10e-9, abs=10e-9)
    # lp rises at 5 us: the gate charges for lp_delay, then half the fall at 0.2 us
    assert values["switched"] == pytest.approx(5e-6 + 2e-6 + math.log(2) * 0.2e-6, abs=30e-9)
    # lp falls at 15 us: no delay, half the rise at 0.3 us
    assert values["back"] == pytest.approx(15e-6 + math.log(2) * 0.3e-6, abs=30e-9)


def test_surge_raises_the_supply_current_after_a_wake_up(osdi, tmp_path):
    # Without a surge the peak is the rest current and the outputs' charging, about 136 uA.
    # A surge of 3 times the 100 uA rest current must add at least half of its height.
    plain = bias_run(osdi, tmp_path)["peak"]
    assert bias_run(osdi, tmp_path, surge_gain=3)["peak"] > plain + 150e-6


def wake_run(osdi, folder, cascode_delay):
    deck = folder / "wake.sp"
    deck.write_text(f"""arudriver model's differential output after a wake-up, with an offset to move it

.model amp arudriver vos=0.1 idd=100u idd_pd=2n wake_delay=0.3u wake_tau=10n cascode_delay={cascode_delay}
+ cascode_tau=5n
VDD vdd 0 3.3
VREF vref 0 1.5
VPD pd 0 pwl(0 3.3 1u 3.3 1.005u 0)
VLP lp 0 0
RSP voutm vinp 50
RSM voutp vinm 50
CLP voutp 0 5p
CLM voutm 0 5p
NDUT vinp vinm voutp voutm vref vdd 0 pd lp amp

.control
pre_osdi {osdi}
tran 1n 3u 0 1n uic
let vod = v(voutp) - v(voutm)
meas tran moved when vod=-0.01 fall=1
echo "moved = $&moved"
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and "failed" not in run.stdout, run.stdout + run.stderr
    return float(re.search(r"^moved = (\S+)$", run.stdout, re.MULTILINE).group(1))


def test_outputs_wait_for_the_cascodes(osdi, tmp_path):
    # The CM loop reaches the output stage only through the cascodes, so the outputs leave 0 V
    # later by the cascodes' extra delay.
    with_bias = wake_run(osdi, tmp_path, 0)
    later = wake_run(osdi, tmp_path, 0.5e-6)
    assert later - with_bias == pytest.approx(0.2e-6, abs=30e-9)
