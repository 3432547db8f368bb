import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
AMPLIFIER = ("aru_bias", "aru_fold", "aru_classab", "aru_cmfb")
CASES = {
    "arudriver_gain_minus_one": {
        "included": AMPLIFIER,
        "subcircuit": r"^\.subckt arudriver vinp vinm voutp voutm vref vdd vss pd lp$",
        "instance": r"^XU1 vinp vinm voutp voutm vref vdd GND pd lp arudriver$",
        "gain": -1.0,
    },
    "arudriver_pga_gain_eight": {
        "included": AMPLIFIER + ("aru_gain", "aru_ctrl", "arudriver"),
        "subcircuit": r"^\.subckt arudriver_pga ainp ainm voutp voutm vref vdd vss pd lp g0 g1 vddd$",
        "instance": r"^XU1 ainp ainm voutp voutm vref vdd GND pd lp g0 g1 vddd arudriver_pga$",
        "gain": 8.0,
    },
}


def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
    assert folder.is_dir(), f"{folder} is missing"
    return folder


def netlist(folder, environment, schematic):
    # Make $HOME/.xschem first and keep undo in memory, to avoid start-up writes failing on an empty HOME.
    home = Path(environment["HOME"])
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "-r",
               "--rcfile", str(kit() / "xschem" / "xschemrc"),
               "--tcl", "set undo_type memory",
               "-o", str(folder), str(schematic)]
    run = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"xschem exited with {run.returncode}\n{log}"
    deck = folder / f"{schematic.stem}.spice"
    assert deck.is_file(), f"xschem wrote no netlist\n{log}"
    return deck, log


@pytest.mark.parametrize("name", CASES)
def test_closed_loop_gain_through_the_symbol(tmp_path, name):
    case = CASES[name]
    for tool in ("xschem", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    # The kit reads $PDK both in its xschemrc and in its .spiceinit, so it is set here whatever the shell says.
    home = os.environ.get("HOME") or str(tmp_path / "home")
    environment = {**os.environ, "HOME": home, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1",
                   "XSCHEM_USER_LIBRARY_PATH": str(ROOT / "xschem")}

    # NETLIST
    deck, log = netlist(tmp_path, environment, ROOT / "xschem" / f"{name}.sch")
    text = deck.read_text()
    for cell in case["included"]:
        assert f".include {ROOT / 'spice' / cell}.spice" in text, f"{cell} is not included\n{text}"
    assert re.search(case["subcircuit"], text, re.MULTILINE), text
    assert re.search(case["instance"], text, re.MULTILINE), text

    # SIMULATION
    shutil.copy(kit() / "ngspice" / ".spiceinit", tmp_path)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    (tmp_path / "ngspice.log").write_text(output)
    assert run.returncode == 0, f"ngspice exited with {run.returncode}\n{output}"
    for line in output.splitlines():
        assert not re.search(r"\berror\b|failed|timestep too small|aborted", line, re.IGNORECASE), line

    figures = dict(re.findall(r"^(gain|output_amplitude) = (\S+)$", output, re.MULTILINE))
    assert set(figures) == {"gain", "output_amplitude"}, f"no gain figure printed\n{output}"
    gain = float(figures["gain"])
    amplitude = float(figures["output_amplitude"])
    print(f"gain = {gain:.6g}")
    print(f"output_amplitude = {amplitude:.6g}")
    assert abs(gain / case["gain"] - 1) < 0.01, f"gain = {gain}, {case['gain']:g} expected within 1 %"
    assert abs(amplitude - 1) < 0.01, f"output_amplitude = {amplitude} V, 1 V expected"
