# Guard ring check

import sys

import klayout.db as db

import layers

# Largest gaps along a ring, in um
DIFFUSION_GAP_MAX = 0.0
CONTACT_GAP_MAX = 1.0
METAL_GAP_MAX = 0.0

# Join open pieces of one ring that lie this close, in um
PIECE_REACH = 2.5

METAL_STACK = [
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
    "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
]


def closing(region, distance):
    if distance == 0:
        return region.merged()
    return region.sized(distance).sized(-distance).merged()


def encloses(region, targets):
    return (targets - region.hulls()).is_empty()


# Find the largest gap as twice the smallest closing that brings every target
# inside the outline of the ring. A ring that closes unchanged has no gap.
def largest_gap(region, targets, limit):
    if region.is_empty():
        return None
    if encloses(region, targets):
        return 0
    if not encloses(closing(region, limit), targets):
        return None
    low, high = 0, limit
    while high - low > 1:
        middle = (low + high) // 2
        if encloses(closing(region, middle), targets):
            high = middle
        else:
            low = middle
    return 2 * high


# Group tap polygons into rings. A polygon with a hole is a ring of its own and
# takes in every tap whose box touches its box. Open polygons are pieces of a
# broken ring and join across gaps of up to twice the reach.
def group_taps(taps, reach):
    pieces = list(taps.each_merged())
    owner = list(range(len(pieces)))

    def find(index):
        while owner[index] != index:
            owner[index] = owner[owner[index]]
            index = owner[index]
        return index

    for first in range(len(pieces)):
        for second in range(first + 1, len(pieces)):
            box = pieces[first].bbox()
            if pieces[first].holes() == 0 and pieces[second].holes() == 0:
                box = box.enlarged(reach, reach)
            if box.touches(pieces[second].bbox()):
                owner[find(first)] = find(second)
    groups = {}
    for index, piece in enumerate(pieces):
        groups.setdefault(find(index), db.Region()).insert(piece)
    return [group.merged() for group in groups.values()]


class Stack:
    """Metal, via and label layers from Metal1 to TopMetal2."""

    def __init__(self, cell):
        self.regions = []
        self.labels = []
        for name in METAL_STACK:
            if name.startswith(("Via", "TopVia")):
                self.regions.append(cell.region(f"{name}.drawing"))
                self.labels.append(None)
            else:
                self.regions.append(cell.region(f"{name}.drawing", f"{name}.pin"))
                self.labels.append(cell.texts(f"{name}.text", f"{name}.label", f"{name}.pin"))

    # Walk from a Metal1 seed through the stack and collect the labels on the net
    def net_labels(self, seed):
        net = [db.Region() for _ in METAL_STACK]
        net[0] = self.regions[0].overlapping(seed)
        counts = None
        while True:
            for index, region in enumerate(self.regions):
                reach = net[index].dup()
                if index > 0:
                    reach += net[index - 1]
                if index < len(self.regions) - 1:
                    reach += net[index + 1]
                net[index] = region.overlapping(reach)
            new_counts = [part.count() for part in net]
            if new_counts == counts:
                break
            counts = new_counts
        names = set()
        for index, texts in enumerate(self.labels):
            if texts is not None and not net[index].is_empty():
                names.update(text.string for text in texts.interacting(net[index]).each())
        return names


class Ring:
    def __init__(self, name, taps, supply):
        self.name = name
        self.taps = taps
        self.supply = supply
        self.box = taps.bbox()


def check_ring(cell, stack, ring, targets):
    problems = []
    limit = max(ring.box.width(), ring.box.height()) // 2 + 1
    inside = targets.inside(db.Region(ring.box))
    corner_low = f"({cell.um(ring.box.left):.3f}, {cell.um(ring.box.bottom):.3f})"
    corner_high = f"({cell.um(ring.box.right):.3f}, {cell.um(ring.box.top):.3f})"
    print(f"guard_ring: {ring.name} ring from {corner_low} to {corner_high}, {inside.count()} gates in its box")
    layers.figure(f"{ring.name}.gates", inside.count())
    if inside.is_empty():
        problems.append(f"{ring.name} ring encloses no transistor gate")
        return problems

    # Measure the diffusion gap
    diffusion_gap = largest_gap(ring.taps, inside, limit)
    layers.figure(f"{ring.name}.diffusion_gap", cell.um(diffusion_gap))
    if cell.um(diffusion_gap) > DIFFUSION_GAP_MAX:
        problems.append(f"{ring.name} ring diffusion has a gap of {cell.um(diffusion_gap):.3f} um")

    # Measure the contact gap on the ring's diffusion
    contacts = cell.region("Cont.drawing") & ring.taps
    contact_gap = largest_gap(contacts, inside, limit)
    if contact_gap is None:
        print(f"{ring.name}.contact_gap = none, no contacts")
        problems.append(f"{ring.name} ring has no contacts")
    else:
        layers.figure(f"{ring.name}.contact_gap", cell.um(contact_gap))
        if cell.um(contact_gap) > CONTACT_GAP_MAX:
            problems.append(f"{ring.name} ring contacts leave a gap of {cell.um(contact_gap):.3f} um, limit {CONTACT_GAP_MAX:.3f}")

    # Measure the Metal1 gap over the ring, with any diffusion gap bridged
    band = closing(ring.taps, diffusion_gap // 2)
    metal = stack.regions[0] & band
    metal_gap = largest_gap(metal, inside, limit)
    if metal_gap is None:
        print(f"{ring.name}.metal1_gap = none, no Metal1")
        problems.append(f"{ring.name} ring has no Metal1")
        return problems
    layers.figure(f"{ring.name}.metal1_gap", cell.um(metal_gap))
    if cell.um(metal_gap) > METAL_GAP_MAX:
        problems.append(f"{ring.name} ring Metal1 has a gap of {cell.um(metal_gap):.3f} um")

    # Tie every piece of ring metal to the supply label
    untied = 0
    for piece in metal.each_merged():
        names = stack.net_labels(db.Region(piece))
        if names != {ring.supply}:
            untied += 1
            found = ", ".join(sorted(names)) or "no label"
            problems.append(f"{ring.name} ring Metal1 at {cell.place(piece.bbox())} is on a net with {found}, not {ring.supply} alone")
    layers.figure(f"{ring.name}.untied_metal1", untied)
    if untied == 0:
        print(f"guard_ring: {ring.name} ring Metal1 is tied to {ring.supply}")
    return problems


def report_outside(cell, name, outside):
    layers.figure(f"{name}.gates_outside", outside.count())
    for gate in outside.each():
        print(f"guard_ring: gate outside the {name} ring at {cell.place(gate.bbox())}")


def check(cell):
    all_gates = layers.gates(cell)
    if all_gates.is_empty():
        raise layers.CheckError(f"{cell.name} has no transistor gate to guard")
    nwell = cell.region("NWell.drawing")
    pmos_gates = all_gates & nwell
    print(f"guard_ring: {all_gates.count()} transistor gates, {pmos_gates.count()} of them in the n-well")
    stack = Stack(cell)
    problems = []

    # Check the substrate ring, the largest group of p+ taps in the p-well
    substrate_groups = group_taps(layers.p_plus(cell) & layers.pwell(cell), cell.to_dbu(PIECE_REACH))
    if not substrate_groups:
        problems.append("no p+ tap in the p-well, so no substrate ring")
        print("substrate.gates = none, no ring")
        report_outside(cell, "substrate", all_gates)
    else:
        substrate_groups.sort(key=lambda group: group.bbox().area(), reverse=True)
        ring = Ring("substrate", substrate_groups[0], "VSS")
        problems += check_ring(cell, stack, ring, all_gates)
        outside = all_gates.not_inside(db.Region(ring.box))
        report_outside(cell, "substrate", outside)
        problems += [f"gate outside the substrate ring at {cell.place(gate.bbox())}" for gate in outside.each()]

    # Check the n-well ring around each PMOS group
    nwell_groups = group_taps(layers.n_plus(cell) & nwell, cell.to_dbu(PIECE_REACH))
    nwell_groups.sort(key=lambda group: (-group.bbox().top, group.bbox().left))
    guarded = db.Region()
    for number, taps in enumerate(nwell_groups, start=1):
        ring = Ring(f"nwell{number}", taps, "VDD")
        problems += check_ring(cell, stack, ring, pmos_gates)
        guarded += db.Region(ring.box)
    outside = pmos_gates.not_inside(guarded)
    report_outside(cell, "nwell", outside)
    problems += [f"PMOS gate outside every n-well ring at {cell.place(gate.bbox())}" for gate in outside.each()]

    # Report the verdict
    for problem in problems:
        print(f"guard_ring: {problem}")
    if problems:
        print(f"guard_ring: FAIL, {len(problems)} violations")
        return layers.VIOLATION
    print(f"guard_ring: PASS, the substrate ring and {len(nwell_groups)} n-well rings are closed, contacted, covered and tied")
    return layers.PASS


if __name__ == "__main__":
    sys.exit(layers.run("guard_ring", check, sys.argv[1:]))
