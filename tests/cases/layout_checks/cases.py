# Layout check test cells

import math
import sys
from functools import partial
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "layout_checks"))
import layers  # noqa: E402

RING_WIDTH = 0.6
RING_METAL = 0.5
CONTACT = 0.16
CONTACT_PITCH = 0.36


class Builder:
    def __init__(self, name, table):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.table = table

    def layer(self, name):
        layer, datatype = self.table[name]
        return self.layout.layer(layer, datatype)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.DText(text, x, y))

    def to_region(self, boxes):
        region = db.Region()
        for box in boxes:
            region.insert(db.DBox(*box).to_itype(self.layout.dbu))
        return region.merged()

    # Draw a transistor of one finger, with the gate across the middle
    def transistor(self, x, y, width=2.0, length=0.5, kind="nmos", n_select=False):
        self.box("Activ.drawing", x, y, x + 2.0, y + width)
        self.box("GatPoly.drawing", x + 1.0 - length / 2, y - 0.3, x + 1.0 + length / 2, y + width + 0.3)
        if kind == "pmos":
            self.box("pSD.drawing", x - 0.2, y - 0.2, x + 2.2, y + width + 0.2)
        elif n_select:
            self.box("nSD.drawing", x - 0.2, y - 0.2, x + 2.2, y + width + 0.2)

    # Draw a tap ring centred on a box, with gaps cut out of its layers
    def ring(self, x1, y1, x2, y2, kind="substrate", net=None, diffusion_gaps=(), metal_gaps=(), contact_gaps=()):
        half = RING_WIDTH / 2
        band = self.band(x1, y1, x2, y2, half)
        diffusion = band - self.to_region(diffusion_gaps)
        self.region("Activ.drawing", diffusion)
        if kind == "substrate":
            self.region("pSD.drawing", self.band(x1, y1, x2, y2, half + 0.1) - self.to_region(diffusion_gaps))
        metal = self.band(x1, y1, x2, y2, RING_METAL / 2) - self.to_region(metal_gaps)
        self.region("Metal1.drawing", metal)

        # Contacts along the centre line, none in a contact or diffusion gap
        skip = self.to_region(list(contact_gaps) + list(diffusion_gaps))
        contacts = db.Region()
        for side in ((x1, y1, x2, y1), (x2, y1, x2, y2), (x2, y2, x1, y2), (x1, y2, x1, y1)):
            length = math.hypot(side[2] - side[0], side[3] - side[1])
            for step in range(int(length / CONTACT_PITCH)):
                fraction = step * CONTACT_PITCH / length
                cx = side[0] + fraction * (side[2] - side[0])
                cy = side[1] + fraction * (side[3] - side[1])
                contact = db.DBox(cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2)
                contacts.insert(contact.to_itype(self.layout.dbu))
        self.region("Cont.drawing", contacts.not_interacting(skip))

        if net:
            self.label("Metal1.text", net, x1, (y1 + y2) / 2)

    def band(self, x1, y1, x2, y2, half):
        outer = self.to_region([(x1 - half, y1 - half, x2 + half, y2 + half)])
        inner = self.to_region([(x1 + half, y1 + half, x2 - half, y2 - half)])
        return outer - inner

    # Draw a contacted substrate tie
    def tie(self, x1, y1, x2, y2):
        self.box("Activ.drawing", x1, y1, x2, y2)
        self.box("pSD.drawing", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        self.box("Cont.drawing", cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2)

    def write(self, path):
        self.layout.write(str(path))


# Guard rings
#
# A 20 um substrate ring around one NMOS and an n-well with its own ring
# around one PMOS. The cases change one thing of this cell.

def guarded_cell(builder, substrate=None, nwell=None):
    builder.ring(0, 0, 20, 20, **{"net": "VSS", **(substrate or {})})
    builder.transistor(3, 3)
    builder.box("NWell.drawing", 9, 9, 18, 18)
    builder.ring(10.5, 10.5, 16.5, 16.5, kind="nwell", **{"net": "VDD", **(nwell or {})})
    builder.transistor(12.5, 12.5, kind="pmos")


def ring_clean(builder):
    guarded_cell(builder)


def ring_diffusion_gap(builder):
    guarded_cell(builder, substrate={"diffusion_gaps": [(9.5, -1, 10.5, 1)]})


# Two gaps of unequal length, the longer one in the lower side
def ring_diffusion_gaps_long_below(builder):
    guarded_cell(builder, substrate={"diffusion_gaps": [(9.7, 19, 10.3, 21), (9.3, -1, 10.7, 1)]})


# The same two gaps, the longer one in the upper side
def ring_diffusion_gaps_long_above(builder):
    guarded_cell(builder, substrate={"diffusion_gaps": [(9.3, 19, 10.7, 21), (9.7, -1, 10.3, 1)]})


def ring_metal_gap(builder):
    guarded_cell(builder, substrate={"metal_gaps": [(19, 9.5, 21, 10.5)]})


def ring_contact_gap(builder):
    guarded_cell(builder, substrate={"contact_gaps": [(5, 19, 10, 21)]})


def ring_device_outside(builder):
    guarded_cell(builder)
    builder.transistor(24, 3)


def ring_wrong_net(builder):
    guarded_cell(builder, substrate={"net": "VDD"})


def nwell_ring_gap(builder):
    guarded_cell(builder, nwell={"diffusion_gaps": [(16, 13, 17, 14)]})


# Latch-up tie distance
#
# A 2 um tie at the origin and N+ strips 1 um high beside it, level with it so
# that the distance to a far end is horizontal.

def strip(builder, near, far, n_select=False):
    left, right = sorted((near, far))
    builder.box("Activ.drawing", left, 0.5, right, 1.5)
    gate = near + (0.5 if far > near else -1.0)
    builder.box("GatPoly.drawing", gate, 0.2, gate + 0.5, 1.8)
    if n_select:
        builder.box("nSD.drawing", left - 0.2, 0.3, right + 0.2, 1.7)


def lu_strip_past(builder):
    builder.tie(0, 0, 2, 2)
    strip(builder, 3, 22.05)


def lu_strip_inside(builder):
    builder.tie(0, 0, 2, 2)
    strip(builder, 3, 21.95)


# Strips reaching 10 and 16 um from the tie, the nearer one drawn first
def lu_two_strips_near_first(builder):
    builder.tie(0, 0, 2, 2)
    strip(builder, -1, -10)
    strip(builder, 3, 18)


# The same on opposite sides, the farther one drawn first
def lu_two_strips_far_first(builder):
    builder.tie(0, 0, 2, 2)
    strip(builder, -1, -16)
    strip(builder, 3, 12)


def lu_nmos_with_nsd(builder):
    builder.tie(0, 0, 2, 2)
    strip(builder, 3, 22.05, n_select=True)


def lu_no_tie(builder):
    strip(builder, 3, 10)


def lu_pmos_only(builder):
    builder.box("NWell.drawing", -1, -1, 5, 5)
    builder.transistor(1, 1, kind="pmos")


# Wide metal
#
# A wide line 3 um long (or 12 um, or 55 um on TopMetal2) with a narrow
# neighbour of the same length beside it.

def pair(builder, layer, width, space, length, neighbour=0.2, run=None):
    builder.box(f"{layer}.drawing", 0, 0, width, length)
    run = length if run is None else run
    builder.box(f"{layer}.drawing", width + space, 0, width + space + neighbour, run)


# Classes as (key, layer, wide width, space, width threshold, space for the
# width cases, length)
WIDE_CLASSES = [
    ("m1e", "Metal1", 0.5, 0.22, 0.3, 0.2, 3.0),
    ("m1f", "Metal1", 10.5, 0.6, 10.0, 0.4, 12.0),
    ("m2e", "Metal2", 0.5, 0.24, 0.39, 0.22, 3.0),
    ("m2f", "Metal2", 10.5, 0.6, 10.0, 0.4, 12.0),
    ("tm2", "TopMetal2", 6.0, 5.0, 5.0, 3.0, 55.0),
]


def wide_cases():
    cases = {}
    for key, layer, width, space, threshold, width_space, length in WIDE_CLASSES:
        neighbour = 2.0 if layer == "TopMetal2" else 0.2
        common = {"layer": layer, "length": length, "neighbour": neighbour}
        cases[f"wide_{key}_space_below"] = partial(pair, width=width, space=space - 0.005, **common)
        cases[f"wide_{key}_space_above"] = partial(pair, width=width, space=space + 0.005, **common)
        cases[f"wide_{key}_width_below"] = partial(pair, width=threshold - 0.005, space=width_space, **common)
        cases[f"wide_{key}_width_above"] = partial(pair, width=threshold + 0.005, space=width_space, **common)
    for layer in ("Metal3", "Metal4", "Metal5"):
        cases[f"wide_{layer.lower()}_space_below"] = partial(pair, layer=layer, width=0.5, space=0.235, length=3.0)
    return cases


# Two neighbours at 0.25 and 0.40 um on either side of a wide Metal1 line
def wide_m1e_two_near_first(builder):
    builder.box("Metal1.drawing", 0, 0, 0.5, 3)
    builder.box("Metal1.drawing", -0.45, 0, -0.25, 3)
    builder.box("Metal1.drawing", 0.9, 0, 1.1, 3)


def wide_m1e_two_far_first(builder):
    builder.box("Metal1.drawing", 0, 0, 0.5, 3)
    builder.box("Metal1.drawing", -0.6, 0, -0.4, 3)
    builder.box("Metal1.drawing", 0.75, 0, 0.95, 3)


def wide_m1e_run_below(builder):
    pair(builder, "Metal1", 0.5, 0.2, 3.0, run=0.995)


def wide_m1e_run_above(builder):
    pair(builder, "Metal1", 0.5, 0.2, 3.0, run=1.005)


CASES = {
    name: function for name, function in globals().items()
    if callable(function) and name.startswith(("ring_", "nwell_", "lu_", "wide_m1e_"))
}
CASES.update(wide_cases())


def main(arguments):
    if len(arguments) != 1:
        print("usage: cases.py FOLDER")
        return 2
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    table = layers.read_table()
    for name, draw in sorted(CASES.items()):
        builder = Builder(name, table)
        draw(builder)
        builder.write(folder / f"{name}.gds")
    print(f"cases: wrote {len(CASES)} cells into {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
