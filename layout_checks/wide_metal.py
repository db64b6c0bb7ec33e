# Spacing beside wide metal

import sys

import klayout.db as db

import layers


class Rule:
    def __init__(self, name, layer, width, run, space):
        self.name = name
        self.layer = layer
        self.width = width
        self.run = run
        self.space = space

        # Look this far for the least spacing, well past the rule and equal
        # for both classes of a layer so that their figures compare
        self.window = 5.0 if space < 1.0 else 20.0

    @property
    def label(self):
        return f"{self.layer}.{self.name}"


# SG13G2 Layout Rules (Rev. 0.4), sections 5.16 Metal1 (M1.e, M1.f), 5.17
# Metal(n=2-5) (Mn.e, Mn.f) and 5.25 TopMetal2 (TM2.bR). Each rule asks for the
# space in um beside a line wider than the width over a parallel run longer
# than the run. The rules exempt IND regions from TM2.bR. This check applies it
# everywhere, so it is stricter there.
RULES = [Rule("M1.e", "Metal1", 0.3, 1.0, 0.22), Rule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    RULES += [Rule("Mn.e", metal, 0.39, 1.0, 0.24), Rule("Mn.f", metal, 10.0, 10.0, 0.6)]
RULES.append(Rule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


# Keep the spacings that face a wide part of a line over more than the run.
# A line that only touches a wide part at its end does not count as wide.
def wide_spacings(cell, metal, rule):
    half = cell.to_dbu(rule.width) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    wide_edges = metal.edges() & wide.edges()
    run = cell.to_dbu(rule.run)
    pairs = metal.space_check(cell.to_dbu(rule.window), False, db.Metrics.Projection, None, run, None)
    spacings = []
    for pair in pairs.each():
        facing = max((db.Edges(edge) & wide_edges).length() for edge in (pair.first, pair.second))
        if facing > run:
            spacings.append((pair.distance(), pair.bbox()))
    return wide.count(), spacings


def check(cell):
    regions = {rule.layer: cell.region(f"{rule.layer}.drawing", f"{rule.layer}.pin") for rule in RULES}
    if all(region.is_empty() for region in regions.values()):
        raise layers.CheckError(f"{cell.name} has no metal from Metal1 to TopMetal2")

    problems = []
    for rule in RULES:
        result = wide_spacings(cell, regions[rule.layer], rule)

        # Report a class without wide lines as such, never as a spacing
        if result is None:
            print(f"{rule.label}.space = none found, no {rule.layer} wider than {rule.width:.3f} um")
            continue
        count, spacings = result
        if not spacings:
            print(f"{rule.label}.space = none within {rule.window:.3f} um of {count} wide lines")
            continue

        # Report the least spacing and every violation of the class
        least, where = min(spacings, key=lambda item: item[0])
        layers.figure(f"{rule.label}.space", cell.um(least))
        layers.figure(f"{rule.label}.x", cell.um(where.center().x))
        layers.figure(f"{rule.label}.y", cell.um(where.center().y))
        violations = [(distance, box) for distance, box in spacings if cell.um(distance) < rule.space - 1e-9]
        layers.figure(f"{rule.label}.violations", len(violations))
        for distance, box in violations:
            problems.append(f"{rule.label} space {cell.um(distance):.3f} um at {cell.place(box)}, at least {rule.space:.3f} um")

    # Report the verdict
    for problem in problems:
        print(f"wide_metal: {problem}")
    if problems:
        print(f"wide_metal: FAIL, {len(problems)} spacings beside wide metal are too small")
        return layers.VIOLATION
    print("wide_metal: PASS, every spacing beside wide metal meets its rule")
    return layers.PASS


if __name__ == "__main__":
    sys.exit(layers.run("wide_metal", check, sys.argv[1:]))
