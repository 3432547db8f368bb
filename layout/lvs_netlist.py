import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "spice/arudriver.spice")
TARGET = os.path.join(ROOT, "build/lvs/arudriver.spice")

# The wire loads are ideal capacitors, which no layout can match, so LVS of the top cell reads the netlist without them.
lines = open(SOURCE).read().splitlines()
if not any(re.match(r"\.subckt\s+arudriver\s", line, re.I) for line in lines):
    sys.exit(f"{SOURCE}: no .subckt arudriver")
kept, dropping = [], False
for line in lines:
    dropping = bool(re.match(r"\s*C", line, re.I)) or dropping and line.startswith("+")
    if not dropping:
        kept.append(line)

os.makedirs(os.path.dirname(TARGET), exist_ok=True)
with open(TARGET, "w") as target:
    target.write("* Written by layout/lvs_netlist.py: spice/arudriver.spice without its wire loads.\n")
    target.write("\n".join(kept) + "\n")
