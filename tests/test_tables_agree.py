# Device tables against a direct operating point

import os
from pathlib import Path

import pytest

from boxsizer import ngspice, tables

FOLDER = Path(os.environ.get("BOXSIZER_TABLES", Path(__file__).parent.parent / "build" / "tables"))
ALL_CORNERS = os.environ.get("BOXSIZER_ALL_CORNERS") == "1"
TOLERANCE = 0.02

# One bias per device, off the grid in every axis: L, VGS, VDS, VSB as magnitudes
BIAS = {
    "sg13_hv_nmos": (1.1, 0.87, 1.23, 0.35),
    "sg13_hv_pmos": (0.65, 1.23, 0.77, 1.1),
}

DECK = """* {device} operating point at {corner}
.lib cornerMOShv.lib mos_{process}
.temp {temp}
Vg g 0 {vg}
Vd d 0 {vd}
Vb b 0 {vb}
XM1 d g 0 b {device} w={width}u l={length}u ng={fingers}
.control
op
let gm = @n.xm1.n{device}[gm]
let gds = @n.xm1.n{device}[gds]
let cgg = @n.xm1.n{device}[cgg]
print gm gds cgg
.endc
.end
"""


def cases():
    names = tables.Tables(FOLDER).corners if ALL_CORNERS else ["tt"]
    return [(corner, device) for corner in names for device in BIAS]


@pytest.fixture(scope="module")
def built():
    return tables.Tables(FOLDER)


@pytest.mark.parametrize("corner, device", cases())
def test_table_agrees_with_operating_point(built, corner, device):
    length, vgs, vds, vsb = BIAS[device]
    sign = 1 if device == "sg13_hv_nmos" else -1
    entry = built.index[corner]
    width = tables.FINGER_WIDTH_UM * tables.FINGERS
    deck = DECK.format(device=device, corner=corner, process=entry["process"], temp=entry["temp"],
                       vg=sign * vgs, vd=sign * vds, vb=-sign * vsb, width=width, length=length, fingers=tables.FINGERS)
    direct = ngspice.run(deck, ["gm", "gds", "cgg"], f"op_{device}_{corner}.sp")
    looked_up = built.lookup(device, corner, length, vds, vsb, vgs=vgs).scaled(width)

    errors = {q: looked_up[q] / abs(direct[q]) - 1 for q in ("gm", "gds", "cgg")}
    print(f"{corner} {device}: " + ", ".join(f"{q} {100 * e:+.2f} %" for q, e in errors.items()))
    assert all(abs(error) <= TOLERANCE for error in errors.values()), errors
