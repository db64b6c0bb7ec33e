# Latch-up tie distance, LU.b

import math
import sys

import klayout.db as db

import layers

# SG13G2 Layout Rules (Rev. 0.4), section 7.2.2, Additional Rules for Substrate
# and NWell Ties. LU.b: max. space from any portion of N+Activ inside PWell to a
# pSD-PWell tie is 20.00 um.
LIMIT = 20.0

# Grow the ties by an inscribed polygon of this many sides. It lies inside the
# true circle, so the distance reads high by at most 0.03 % and never low.
SIDES = 128


def circle(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * step / SIDES)), round(radius * math.sin(2 * math.pi * step / SIDES)))
        for step in range(SIDES)
    ]
    return db.Polygon(points)


def convex_pieces(region):
    pieces = db.Region()
    for polygon in region.each_merged():
        for piece in polygon.decompose_convex():
            pieces.insert(piece)
    return pieces


def uncovered(n_plus, ties, radius):
    if radius == 0:
        return n_plus - ties
    return n_plus - ties.minkowski_sum(circle(radius))


# Find the smallest radius around the ties that covers every part of N+
def largest_distance(n_plus, ties):
    ties = convex_pieces(ties)
    extent = n_plus.bbox() + ties.bbox()
    high = int(math.hypot(extent.width(), extent.height())) + 1
    if not uncovered(n_plus, ties, high).is_empty():
        raise layers.CheckError("the ties grown over the whole cell still leave N+ uncovered")
    low = 0
    if uncovered(n_plus, ties, low).is_empty():
        return 0, None
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(n_plus, ties, low).bbox()


def check(cell):
    pwell = layers.pwell(cell)
    n_plus = layers.n_plus(cell) & pwell
    ties = layers.substrate_ties(cell)
    nmos_gates = layers.gates(cell) & pwell
    layers.figure("nmos_gates", nmos_gates.count())
    layers.figure("n_plus_area", cell.um(cell.um(n_plus.area())))
    layers.figure("ties", ties.count())

    # Refuse to pass a cell in which nothing was measured
    if n_plus.is_empty():
        print("tie_distance_max = none, no N+ diffusion in the p-well")
        if not nmos_gates.is_empty():
            print(f"lu_b: {nmos_gates.count()} NMOS gates but no N+ diffusion, the layers are not read as drawn")
        print("lu_b: FAIL, no N+ diffusion outside NWell to measure")
        return layers.CANNOT_RUN
    if ties.is_empty():
        print("tie_distance_max = none, no substrate tie")
        print("lu_b: FAIL, N+ diffusion in the p-well and no contacted p+ tie")
        return layers.VIOLATION

    distance, far = largest_distance(n_plus, ties)
    layers.figure("tie_distance_max", cell.um(distance))
    layers.figure("tie_distance_limit", LIMIT)
    if far is not None:
        print(f"lu_b: farthest N+ lies at {cell.place(far)}")
    if cell.um(distance) > LIMIT:
        print(f"lu_b: FAIL, N+ diffusion lies {cell.um(distance):.3f} um from the nearest tie, LU.b allows {LIMIT:.3f} um")
        return layers.VIOLATION
    print(f"lu_b: PASS, every part of N+ diffusion lies within {cell.um(distance):.3f} um of a tie")
    return layers.PASS


if __name__ == "__main__":
    sys.exit(layers.run("lu_b", check, sys.argv[1:]))
