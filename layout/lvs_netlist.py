import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The wire loads are ideal capacitors, which no layout can match, so LVS of each top cell reads its netlist without them.
for top in ("arudriver", "arudriver_pga"):
    source = os.path.join(ROOT, f"spice/{top}.spice")
    target = os.path.join(ROOT, f"build/lvs/{top}.spice")
    lines = open(source).read().splitlines()
    if not any(re.match(rf"\.subckt\s+{top}\s", line, re.I) for line in lines):
        sys.exit(f"{source}: no .subckt {top}")
    kept, dropping = [], False
    for line in lines:
        dropping = bool(re.match(r"\s*C", line, re.I)) or dropping and line.startswith("+")
        if not dropping:
            kept.append(line)

    os.makedirs(os.path.dirname(target), exist_ok=True)
    with open(target, "w") as handle:
        handle.write(f"* Written by layout/lvs_netlist.py: spice/{top}.spice without its wire loads.\n")
        handle.write("\n".join(kept) + "\n")
