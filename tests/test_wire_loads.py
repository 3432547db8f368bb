import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "wire_loads"
sys.path.insert(0, str(ROOT / "layout"))

from wire_loads import HEADING, WireLoadError, main, wire_loads, write  # noqa: E402


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def test_known_loads():
    loads = wire_loads(CASE / "netlist.spice", CASE)
    assert loads["node"] == pytest.approx(10e-15)
    assert loads["out"] == pytest.approx(0.5e-15)
    assert loads["in"] == pytest.approx(0, abs=1e-21)


def test_joined_halves_share_the_load():
    loads = wire_loads(CASE / "netlist.spice", CASE)
    assert loads["half_out"] == pytest.approx(3e-15)
    assert loads["half_in"] == pytest.approx(3e-15)
    assert "vdd" not in loads and "vss" not in loads


def test_written_block_replaces_the_old_one(case):
    netlist = case / "netlist.spice"
    for _ in range(2):
        assert main(["--netlist", str(netlist), "--extracted", str(case)]) == 0
    text = netlist.read_text()
    assert text.count(HEADING) == 1
    assert "Cw_node node vss 10.0f" in text
    assert "Cw_node node vss 1f" not in text
    assert text.rstrip().endswith(".ends")


def test_missing_leaf_extraction_fails(case):
    (case / "aru_b.spice").unlink()
    with pytest.raises(WireLoadError, match="aru_b.spice"):
        wire_loads(case / "netlist.spice", case)


def test_garbled_capacitance_fails(case):
    path = case / "arudriver.spice"
    path.write_text(path.read_text().replace("C3 xcore_node vss 10e-15", "C3 xcore_node vss lots"))
    with pytest.raises(WireLoadError, match="not a capacitance"):
        wire_loads(case / "netlist.spice", case)


def test_top_below_its_leaves_fails(case):
    path = case / "arudriver.spice"
    path.write_text(path.read_text().replace("C3 xcore_node vss 10e-15", "C3 xcore_node vss -9e-15"))
    with pytest.raises(WireLoadError, match="less than its leaves on node"):
        wire_loads(case / "netlist.spice", case)


def test_netlist_without_its_section_fails(case):
    netlist = case / "netlist.spice"
    netlist.write_text(netlist.read_text().replace(HEADING, "* LOADS"))
    with pytest.raises(WireLoadError, match="section"):
        write(netlist, {"node": 1e-15})


def test_empty_folder_fails(tmp_path):
    assert main(["--netlist", str(CASE / "netlist.spice"), "--extracted", str(tmp_path)]) == 1


# THE MACRO
# arudriver_pga places the flat top and aru_gain in its split cell, whose string ends are joined to the outputs.
MACRO = ROOT / "tests" / "cases" / "wire_loads_pga"


def test_macro_loads_less_both_placed_cells():
    loads = wire_loads(MACRO / "netlist.spice", MACRO, top="arudriver_pga", split="arudriver_pga_split")
    assert loads["vinp"] == pytest.approx(3.2e-15)
    assert loads["vinm"] == pytest.approx(3.2e-15)
    assert loads["ainp"] == pytest.approx(0, abs=1e-21)


def test_macro_string_end_shares_the_output_load():
    loads = wire_loads(MACRO / "netlist.spice", MACRO, top="arudriver_pga", split="arudriver_pga_split")
    assert loads["voutp"] == pytest.approx(2e-15)
    assert loads["endp"] == pytest.approx(2e-15)
    assert loads["voutm"] == pytest.approx(2.1e-15)
    assert loads["endm"] == pytest.approx(2.1e-15)


def test_macro_block_names_its_top(tmp_path):
    folder = tmp_path / "macro"
    shutil.copytree(MACRO, folder)
    netlist = folder / "netlist.spice"
    assert main(["--top", "arudriver_pga", "--split", "arudriver_pga_split", "--netlist", str(netlist),
                 "--extracted", str(folder)]) == 0
    text = netlist.read_text()
    assert "flat extraction of arudriver_pga" in text
    assert "Cw_endm endm vss 2.1f" in text


def test_macro_without_the_amplifier_extraction_fails(tmp_path):
    folder = tmp_path / "macro"
    shutil.copytree(MACRO, folder)
    (folder / "arudriver.spice").unlink()
    with pytest.raises(WireLoadError, match="arudriver.spice"):
        wire_loads(folder / "netlist.spice", folder, top="arudriver_pga", split="arudriver_pga_split")
