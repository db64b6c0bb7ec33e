# Planted fault on the first-stage load pair
#
# Writes tests/faults/m3b_wider.patch, which widens M3b and M4b in designs/pcf_ota/sizing.toml
# to the narrowest finger, on the sizing's own grid, at which 1/R1 of (1) is negative at
# every corner by the tool's tables. Run it from the project's root after `make tables`:
#     python3 tests/faults/m3b_wider.py

import difflib
import sys
from pathlib import Path

import numpy as np

from boxsizer import optimize, sizing, tables
from boxsizer.blocks.pcf_ota import bias

SIZING = Path("designs/pcf_ota/sizing.toml")
SPEC = Path("designs/pcf_ota/spec.toml")
PATCH = Path("tests/faults/m3b_wider.patch")
HEADER = """# Deliberate test bug, planted only in a copy by the m3b_wider fault of signoff/pcf_ota.toml.
# It makes M3b and M4b wider than M3a and M4a, at the narrowest finger width on the sizing's
# grid at which 1/R1 of (1) is negative at every corner by the tool's tables. Written by
# tests/faults/m3b_wider.py. The first stage then latches or inverts, and dc_gain must fail.
"""


def conductances(loaded, spec, table_set, finger_b):
    """1/R1 of (1) at every corner with the fingers of M3b and M4b at finger_b (an array), in S."""
    group = loaded.groups
    finger_b = np.asarray(finger_b, dtype=float)
    sizes = {name: (g.w_um, g.l_um, g.finger_width_um) for name, g in group.items()}
    sizes["load1b"] = (finger_b * group["load1b"].fingers, group["load1b"].l_um, finger_b)
    found = {}
    for corner in spec.corners:
        point = bias.operating_point(table_set, corner.name, sizes, loaded.ibias_ua * 1e-6, corner.vdd, corner.params["vicm"])
        values = bias.small_signal(point)
        found[corner.name] = values["gds1"] + values["gds3a"] + values["gds3b"] + values["gm3a"] - values["gm3b"]
    return found


def faulty_finger(loaded, spec, table_set):
    """The narrowest finger of M3b on the grid at which 1/R1 is negative at every corner."""
    start = loaded.groups["load1b"].finger_width_um
    steps = start + optimize.GRID_UM * np.arange(1, 2000)
    found = conductances(loaded, spec, table_set, steps)
    negative = np.all(np.stack([found[c] < 0 for c in found]), axis=0)
    if not negative.any():
        raise SystemExit("m3b_wider: no finger width up to 20 um turns 1/R1 negative at every corner")
    return float(np.round(steps[int(np.argmax(negative))], 4))


def main():
    loaded = sizing.load(SIZING)
    spec = optimize.load_spec(SPEC)
    table_set = tables.Tables(spec.tables)
    finger = faulty_finger(loaded, spec, table_set)
    width = finger * loaded.groups["load1b"].fingers

    # Change the width of group.load1b only
    lines = SIZING.read_text().splitlines(keepends=True)
    inside = False
    changed = list(lines)
    for index, line in enumerate(lines):
        if line.startswith("["):
            inside = line.strip() == "[group.load1b]"
        elif inside and line.startswith("w_um = "):
            changed[index] = f"w_um = {optimize.number_text(width)}\n"
    diff = difflib.unified_diff(lines, changed, f"a/{SIZING}", f"b/{SIZING}")
    PATCH.write_text(HEADER + "\n" + "".join(diff))
    print(f"m3b_wider: M3b fingers of {finger:g} um against {loaded.groups['load1a'].finger_width_um:g} um for M3a; wrote {PATCH}")


if __name__ == "__main__":
    sys.exit(main())
