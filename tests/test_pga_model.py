import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "arudriver.va"
MACRO = ROOT / "model" / "arudriver_pga_model.spice"

import arudriver_pga_model  # noqa: E402
import bench  # noqa: E402

TAPS = {1: 45, 2: 30, 4: 18, 8: 10}
CODES = {1: (0, 0), 2: (0, 1), 4: (1, 0), 8: (1, 1)}


def test_netlist_is_the_generators_output():
    result = subprocess.run([sys.executable, str(ROOT / "model/arudriver_pga_model.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_strings_hold_every_unit_and_tap():
    text = MACRO.read_text()
    assert len(re.findall(r"^R[PM]\d+ \S+ \S+ \{runit\}$", text, re.MULTILINE)) == 180
    assert len(re.findall(r"^C[PM]\d+ \S+ vss \{cunit( / 2)?\}$", text, re.MULTILINE)) == 182
    for gain, units in TAPS.items():
        assert f"BTP{gain} p{units} vinp " in text
        assert f"BTM{gain} m{units} vinm " in text


def test_wire_loads_refuse_a_line_they_cannot_read():
    with pytest.raises(ValueError):
        arudriver_pga_model.wire_lines("Cw_vinp vinp vss 33.4\n")
    with pytest.raises(ValueError):
        arudriver_pga_model.wire_lines("* none\n")
    assert arudriver_pga_model.wire_lines("Cw_endp endp vss 43.9f\nCw_ainp ainp vss 0.0f\n") == ["Cw_endp voutp vss 43.9f"]


# ACQUISITION DECKS

def test_acquire_decks_differ_only_in_the_device(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    name, transistor, outputs = bench.transistor_acquire(8, True, header, netlist)
    assert name == "transistor_lp_acquire_g8" and outputs == ["transistor_lp_acquire_g8.txt"]
    assert ".param gain = 8" in transistor and ".param lp = 1" in transistor
    assert "EG0 g0src 0 vddd 0 {g0level}" in transistor and "VDDD vddd 0 {vddd}" in transistor
    assert f".include {header}" in transistor and bench.PGA_DUT_LINE in transistor

    parameters = {name: 1.0 for name in ("gm1", "slew_rate", "pair_shape", "cin", "cdiff", "gmc", "cs", "g1", "c1",
                                         "rsnub", "csnub", "cc", "ctail", "gm2", "go", "co", "isource", "isink",
                                         "stage_cubic", "swing_low", "swing_high", "rsense", "csense", "cgate",
                                         "cm_gm", "cm_pole", "noise_white", "noise_corner", "idd")}
    network = {"runit": 980.0, "cunit": 18e-15, "clead": 700e-15, "rtap": 2000.0}
    name, model, _ = bench.model_acquire(8, True, header, tmp_path / "a.osdi", parameters, network)
    assert name == "model_lp_acquire_g8"
    assert "EG0 g0src 0 vddd 0 {g0level}" in model and "ELP lpsrc 0 vddd 0 {lp}" in model
    assert "VDDD vddd 0 {vddd}" in model
    assert "arudriver_pga_model runit=980 cunit=1.8e-14 clead=7e-13 rtap=2000" in model
    assert bench.PGA_INCLUDE not in model and f"pre_osdi {tmp_path / 'a.osdi'}" in model


def test_acquire_times_refuse_a_failed_measure(tmp_path):
    log = tmp_path / "run.log"
    good = "track_final = 1.0 from=1\ntrack_last = 2e-06\nchannel_final = 1.0\nchannel_last = 1e-5\n"
    log.write_text(good + "tracking_us = 0.3\nchannel_us = 2.5\n")
    assert bench.acquire_times(tmp_path, "run") == pytest.approx({"tracking": 0.3e-6, "channel": 2.5e-6})
    log.write_text(good.replace("track_last = 2e-06", "track_last = failed") + "tracking_us = 0.3\nchannel_us = 2.5\n")
    with pytest.raises(bench.BenchError):
        bench.acquire_times(tmp_path, "run")


# THE MODEL IN NGSPICE

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    target = tmp_path_factory.mktemp("pga_model") / "arudriver.osdi"
    run = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and target.is_file(), run.stdout + run.stderr
    return target


def operating_point(osdi, folder, vddd, pd=0, lp=0, g1=0, g0=0, gain_code=1):
    """The macro model at rest with 10 mV differential at its pins; control pins at the given core levels."""
    deck = folder / "pga_op.sp"
    deck.write_text(f"""arudriver_pga model at rest

.model arudriver_fit arudriver idd=90u idd_lp=30u idd_pd=2n
.include {MACRO}
VDD vdd 0 3.3
VDDD vddd 0 {vddd}
VREF vref 0 1.5
VSP ainp 0 1.505
VSM ainm 0 1.495
VPD pd 0 {pd}
VLP lp 0 {lp}
VG1 g1 0 {g1}
VG0 g0 0 {g0}
CLP voutp 0 5p
CLM voutm 0 5p
RLP voutp 0 1g
RLM voutm 0 1g
XDUT ainp ainm voutp voutm vref vdd 0 pd lp g0 g1 vddd arudriver_pga_model

.control
pre_osdi {osdi}
set num_threads=1
op
let gain = (v(voutp) - v(voutm)) / 0.01
let supply = -i(vdd)
let core = -i(vddd)
let selected = v(xdut.en{gain_code})
echo "gain = $&gain"
echo "supply = $&supply"
echo "core = $&core"
echo "selected = $&selected"
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    assert set(values) == {"gain", "supply", "core", "selected"}, run.stdout
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("gain", [1, 2, 4, 8])
def test_gain_pins_at_core_level_select_the_taps(osdi, tmp_path, gain):
    g1, g0 = CODES[gain]
    values = operating_point(osdi, tmp_path, 1.08, g1=1.08 * g1, g0=1.08 * g0, gain_code=gain)
    units = TAPS[gain]
    assert values["selected"] == pytest.approx(1, abs=1e-6)
    assert values["gain"] == pytest.approx((90 - units) / units, rel=1e-3)
    assert values["supply"] == pytest.approx(90e-6, rel=0.05)
    assert values["core"] == pytest.approx(0, abs=1e-12)


def test_lp_at_core_level_lowers_the_supply_current(osdi, tmp_path):
    assert operating_point(osdi, tmp_path, 1.32, lp=1.32)["supply"] == pytest.approx(30e-6, rel=0.05)


def test_pd_at_core_level_powers_down(osdi, tmp_path):
    assert operating_point(osdi, tmp_path, 1.2, pd=1.2)["supply"] == pytest.approx(2e-9, rel=0.1)


def test_without_the_core_supply_the_macro_is_powered_down_at_gain_1(osdi, tmp_path):
    # Every pin at vddd, here 0.3 V and below the detector's level, except pd, which asks for the macro to run.
    values = operating_point(osdi, tmp_path, 0.3, pd=0, lp=0.3, g1=0.3, g0=0.3)
    assert values["supply"] == pytest.approx(2e-9, rel=0.1)
    assert values["selected"] == pytest.approx(1, abs=1e-6)


def test_acquisition_errors_take_the_worse_gain_of_each_case(tmp_path):
    measures = "track_final = 1.0\ntrack_last = 2e-06\nchannel_final = 1.0\nchannel_last = 1e-5\n"
    for lp in (False, True):
        for gain in (1, 8):
            label = bench.acquire_name(gain, lp)
            (tmp_path / f"transistor_{label}.log").write_text(measures + "tracking_us = 1.0\nchannel_us = 2.0\n")
            channel = 2.2 if (gain == 8 and lp) else 2.0
            (tmp_path / f"model_{label}.log").write_text(measures + f"tracking_us = {0.9 + 0.05 * gain}\n"
                                                         f"channel_us = {channel}\n")
    figures = bench.compare_acquisition(tmp_path)
    assert figures["tracking_g8_error_pct"] == pytest.approx(30)
    assert figures["macro_tracking_error_pct"] == pytest.approx(30)
    assert figures["macro_channel_error_pct"] == pytest.approx(0)
    assert figures["lp_macro_channel_error_pct"] == pytest.approx(10)
    assert figures["macro_acquire_error_pct"] == pytest.approx(30)
    assert figures["transistor_lp_channel_g8_us"] == pytest.approx(2.0)


def test_wire_capacitance_of_the_extraction(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(""".subckt aru_gain ainp ainm voutp voutm vinp vinm vdd vss g0 g1
X1 ainp p1 vss rppd l=26u w=7u b=0
X2 ainm m1 vss rppd l=26u w=7u b=0
X3 vss vss vss rppd l=26u w=7u b=0
X4 p1 en1 vinp vss sg13_hv_nmos w=2u l=0.6u
C1 p1 vss 2e-15
C2 p1 m1 1e-15
C3 vinp vss 3e-15
C4 vinm en1 1e-15
C5 vinp p1 4e-15
.ends
.subckt other a vss
C9 a vss 1e-12
.ends
""")
    monkeypatch.setattr(bench, "STRING_UNITS", 2)
    wires = bench.wire_capacitance(netlist)
    assert wires["string"] == pytest.approx(3.5e-15)
    assert wires["summing"] == pytest.approx(2e-15)

    monkeypatch.setattr(bench, "STRING_UNITS", 3)
    with pytest.raises(bench.BenchError):
        bench.wire_capacitance(netlist)
    netlist.write_text(netlist.read_text().replace("C3 vinp vss 3e-15", "C3 vinp vss 3f"))
    monkeypatch.setattr(bench, "STRING_UNITS", 2)
    with pytest.raises(bench.BenchError):
        bench.wire_capacitance(netlist)
