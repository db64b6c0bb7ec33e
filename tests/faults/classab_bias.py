# Planted fault on the class-AB bias pair of classab_buffer
#
# Writes tests/faults/classab_bias.patch, which draws the class-AB bias pair, the lower diodes
# MND1 and MPD1 of the two stacks (groups dn1 and dp1), longer in
# designs/classab_buffer/sizing.toml, and leaves the stored predictions as they are. The length
# is the shortest on the sizing's grid at which the whole supply current that boxsizer.classab
# predicts for the patched sizing, over the stored supply prediction of the same corner, lies
# past LIMIT at every corner and crossing. Run it from the project's root after `make tables`:
#     python3 tests/faults/classab_bias.py

import difflib
import sys
from pathlib import Path

import numpy as np

from boxsizer import classab, optimize, sizing, tables
from boxsizer.blocks.classab_buffer import included

SIZING = Path("designs/classab_buffer/sizing.toml")
CONFIG = Path("signoff/classab_buffer.toml")
TABLES = Path("build/tables")
PATCH = Path("tests/faults/classab_bias.patch")
PAIR = ("dn1", "dp1")

# The row's upper limit, 1.25, with the model's 5 percent on top
LIMIT = 1.32
STEPS = 200

HEADER = """# Deliberate test bug, planted only in a copy by the classab_bias fault of
# signoff/classab_buffer.toml. It draws the class-AB bias pair, MND1 and MPD1, longer, at the
# shortest length on the sizing's grid at which the supply current that boxsizer.classab
# predicts, over the stored prediction, lies past 1.32 at every corner and crossing. Written
# by tests/faults/classab_bias.py. The stored predictions stay, so quiescent_current must fail.
"""


def corners():
    return optimize.read_corners(included(CONFIG) + [(CONFIG, "config")], CONFIG)


def ratios(loaded, table_set, lengths):
    """The predicted whole supply current with both diodes at lengths (an array), over the stored
    prediction, at every corner: {corner: array}."""
    changed = sizing.load(loaded.path)
    for name in PAIR:
        changed.groups[name].l_um = np.asarray(lengths, dtype=float)
    found = {}
    for corner in corners():
        stored = loaded.predicted[corner.name]["supply_ua"]
        found[corner.name] = np.asarray(classab.predict(changed, table_set, corner.name, corner.vdd).supply_ua) / stored
    return found


def least(found):
    """The corner with the least ratio of each candidate, and that ratio: (names, values)."""
    names = sorted(found)
    stack = np.stack([np.asarray(found[name], dtype=float) for name in names])
    which = np.argmin(stack, axis=0)
    return [names[i] for i in np.atleast_1d(which)], np.min(stack, axis=0)


def faulty_length(loaded, table_set):
    """The shortest length of the pair on the grid at which every corner's ratio lies past LIMIT."""
    start = max(loaded.groups[name].l_um for name in PAIR)
    lengths = np.round(start + optimize.GRID_UM * np.arange(1, STEPS + 1), 4)
    _, lowest = least(ratios(loaded, table_set, lengths))
    past = lowest > LIMIT
    if not past.any():
        raise SystemExit(f"classab_bias: no length up to {lengths[-1]:g} um puts the supply past {LIMIT} at every corner")
    return float(lengths[int(np.argmax(past))])


def patch_text(loaded, table_set, length):
    """The patch that draws both diodes of the pair at length in the sizing file."""
    lines = SIZING.read_text().splitlines(keepends=True)
    inside = False
    changed = list(lines)
    for index, line in enumerate(lines):
        if line.startswith("["):
            inside = line.strip() in (f"[group.{name}]" for name in PAIR)
        elif inside and line.startswith("l_um = "):
            changed[index] = f"l_um = {optimize.number_text(length)}\n"
    diff = difflib.unified_diff(lines, changed, f"a/{SIZING}", f"b/{SIZING}")
    return HEADER + "\n" + "".join(diff)


def main():
    loaded = sizing.load(SIZING)
    table_set = tables.Tables(TABLES)
    length = faulty_length(loaded, table_set)
    PATCH.write_text(patch_text(loaded, table_set, length))
    names, lowest = least(ratios(loaded, table_set, [length]))
    print(f"classab_bias: MND1 and MPD1 at L = {length:g} um, least predicted ratio {lowest[0]:.3f} at {names[0]}; wrote {PATCH}")

if __name__ == "__main__":
    sys.exit(main())
