# Single-precision lookups against double precision

import math
import os
from pathlib import Path

import numpy as np
import pytest

from boxsizer import tables

SLICE = Path(__file__).parent / "cases" / "tables"
BUILT = Path(os.environ.get("BOXSIZER_TABLES", Path(__file__).parent.parent / "build" / "tables"))
QUANTITIES = ("id", "gm", "gds", "cgg", "cdd", "vth")

# Bounds: the logs of the nodes are good to 1e-7 and the width correction is kept in single
# precision, which Lagrange weights above one can enlarge a few times; the other quantities
# differ only in the order of the sums. High in the linear region ln(ID) rises by only about
# 0.3 per V, so VGS is bounded by the log bound over that slope.
LOG_BOUND = 2e-6
LINEAR_BOUND = 1e-9
VGS_BOUND = LOG_BOUND / 0.3


class Reference:
    """The lookups of one device in double precision throughout, as they were made before the
    tables were read in place: each quantity converted to its log or per width, then interpolated."""

    def __init__(self, table, device):
        self.width = float(table["finger_width_um"]) * int(table["fingers"])
        self.log_lengths = np.log(table[f"{device}/l_um"].astype(float))
        self.vsb, self.vds, self.vgs = (table[key].astype(float) for key in ("vsb", "vds", "vgs"))
        self.data = {}
        for quantity in QUANTITIES:
            values = table[f"{device}/{quantity}"].astype(float)
            if quantity in tables.LOG_QUANTITIES:
                values = np.log(np.maximum(values, tables.TINY)) - math.log(self.width)
            elif quantity not in tables.BIAS_QUANTITIES:
                values = values / self.width
            self.data[quantity] = values

        # Width correction, in 1/(finger width) with the table's own width as zero
        own = float(table["finger_width_um"])
        others = table["other_fingers_um"].astype(float)
        self.finger_vsb = table["finger_vsb"].astype(float)
        rows = [int(np.argmin(np.abs(self.vsb - v))) for v in self.finger_vsb]
        order = np.argsort(1 / np.append(others, own))
        self.inverse_fingers = (1 / np.append(others, own))[order]
        self.correction = {}
        for quantity in tables.FINGER_QUANTITIES:
            other = np.log(np.maximum(table[f"{device}/fingers/{quantity}"].astype(float), tables.TINY))
            other -= np.log(others * int(table["fingers"]))[:, None, None, None, None]
            base = self.data[quantity][:, rows]
            self.correction[quantity] = np.concatenate([other - base[None], np.zeros((1,) + base.shape)])[order]

    @staticmethod
    def stencils(axis, values, points=4):
        size = min(points, len(axis))
        start = np.clip(np.searchsorted(axis, values, side="right") - 1 - (size // 2 - 1), 0, len(axis) - size)
        nodes = axis[start[:, None] + np.arange(size)]
        weights = np.ones(values.shape + (size,))
        for i in range(size):
            for j in range(size):
                if i != j:
                    weights[:, i] *= (values - nodes[:, j]) / (nodes[:, i] - nodes[:, j])
        return start[:, None] + np.arange(size), weights

    def plane(self, l_um, vds, vsb):
        log_l = np.clip(np.log(l_um), self.log_lengths[0], self.log_lengths[-1])
        return self.stencils(self.log_lengths, log_l), self.stencils(self.vsb, vsb), self.stencils(self.vds, vds)

    def shifts(self, quantity, l_um, vds, vsb, finger_um):
        """Correction of one quantity over the VGS axis, shape (points, VGS)."""
        inverse = np.clip(1 / finger_um, self.inverse_fingers[0], self.inverse_fingers[-1])
        node = np.clip(np.searchsorted(self.inverse_fingers, inverse, side="right") - 1, 0, len(self.inverse_fingers) - 2)
        share = (inverse - self.inverse_fingers[node]) / (self.inverse_fingers[node + 1] - self.inverse_fingers[node])
        fi, f_weights = node[:, None] + np.arange(2), np.stack([1 - share, share], axis=-1)
        (li, l_weights), _, _ = self.plane(l_um, vds, vsb)
        bi, b_weights = self.stencils(self.finger_vsb, np.clip(vsb, self.finger_vsb[0], self.finger_vsb[-1]), points=2)
        di, d_weights = self.stencils(self.vds, vds, points=2)
        block = self.correction[quantity][fi[:, :, None, None, None], li[:, None, :, None, None],
                                          bi[:, None, None, :, None], di[:, None, None, None, :]]
        return np.einsum("pf,pl,pb,pd,pflbdv->pv", f_weights, l_weights, b_weights, d_weights, block)

    def column(self, quantity, l_um, vds, vsb, finger_um=None):
        """One quantity over the VGS axis in the form of self.data, shape (points, VGS)."""
        (li, l_weights), (bi, b_weights), (di, d_weights) = self.plane(l_um, vds, vsb)
        block = self.data[quantity][li[:, :, None, None], bi[:, None, :, None], di[:, None, None, :]]
        found = np.einsum("pl,pb,pd,plbdv->pv", l_weights, b_weights, d_weights, block)
        if finger_um is not None and quantity in tables.FINGER_QUANTITIES:
            found = found + self.shifts(quantity, l_um, vds, vsb, finger_um)
        return found

    def at(self, quantity, l_um, vgs, vds, vsb, finger_um=None):
        gi, g_weights = self.stencils(self.vgs, vgs)
        column = self.column(quantity, l_um, vds, vsb, finger_um)
        value = np.sum(g_weights * np.take_along_axis(column, gi, axis=-1), axis=-1)
        return np.exp(value) if quantity in tables.LOG_QUANTITIES else value

    def vgs_for_current(self, l_um, id_per_um, vds, vsb, finger_um=None):
        """VGS by the count of the nodes below the target and Newton steps on the cubic through four."""
        target = np.log(id_per_um)
        column = self.column("id", l_um, vds, vsb, finger_um)
        count = len(self.vgs)
        node = np.clip(np.sum(column < target[:, None], axis=-1) - 1, 0, count - 2)
        start = np.clip(node - 1, 0, count - 4)
        nodes = self.vgs[start[:, None] + np.arange(4)]
        values = np.take_along_axis(column, start[:, None] + np.arange(4), axis=-1)
        lower, upper = self.vgs[node], self.vgs[node + 1]
        low_value = np.take_along_axis(column, node[:, None], axis=-1)[:, 0]
        high_value = np.take_along_axis(column, node[:, None] + 1, axis=-1)[:, 0]
        vgs = lower + (target - low_value) / np.where(high_value > low_value, high_value - low_value, 1.0) * (upper - lower)
        for _ in range(6):
            total, slope = np.zeros(len(vgs)), np.zeros(len(vgs))
            for i in range(4):
                basis, derivative = np.ones(len(vgs)), np.zeros(len(vgs))
                for j in range(4):
                    if i != j:
                        factor = (vgs - nodes[:, j]) / (nodes[:, i] - nodes[:, j])
                        derivative = derivative * factor + basis / (nodes[:, i] - nodes[:, j])
                        basis = basis * factor
                total, slope = total + values[:, i] * basis, slope + values[:, i] * derivative
            vgs = np.clip(vgs - (total - target) / np.where(slope > 0, slope, np.inf), lower, upper)
        return vgs


def points(reference, count, generator, on_nodes):
    """L, VGS, VDS, VSB and finger width, on table nodes or anywhere between them."""
    if on_nodes:
        pick = lambda axis: axis[generator.integers(0, len(axis), count)]
        l_um = np.exp(pick(reference.log_lengths))
        return l_um, pick(reference.vgs), pick(reference.vds), pick(reference.vsb), generator.uniform(2.0, 10.0, count)
    l_um = np.exp(generator.uniform(reference.log_lengths[0], reference.log_lengths[-1], count))
    return (l_um, generator.uniform(reference.vgs[0], reference.vgs[-1], count), generator.uniform(reference.vds[0], reference.vds[-1], count),
            generator.uniform(reference.vsb[0], reference.vsb[-1], count), generator.uniform(2.0, 10.0, count))


def compare(label, folder, corner, device, count, seed):
    """Largest relative difference of each quantity, with and without the finger width, and the
    largest difference of VGS solved from a current, in V."""
    table_set = tables.Tables(folder)
    looked_up = tables.Device(table_set, device, corner)
    reference = Reference(table_set.table(corner), device)
    generator = np.random.default_rng(seed)
    worst = {}
    for on_nodes in (True, False):
        l_um, vgs, vds, vsb, finger_um = points(reference, count, generator, on_nodes)
        where = "at nodes" if on_nodes else "between nodes"
        for finger in (None, finger_um):
            found = looked_up.at(l_um, vgs, vds, vsb, QUANTITIES, finger_um=finger)
            for quantity in QUANTITIES:
                expected = reference.at(quantity, l_um, vgs, vds, vsb, finger)
                key = (quantity, finger is not None, where)
                worst[key] = float(np.max(np.abs(found[quantity] / expected - 1)))

        # VGS back from the current, away from the two ends of the range
        inside = (vgs > reference.vgs[1]) & (vgs < reference.vgs[-2])
        for finger in (None, finger_um):
            current = reference.at("id", l_um, vgs, vds, vsb, finger)[inside]
            arguments = (l_um[inside], current, vds[inside], vsb[inside])
            solved = looked_up.vgs_for_current(*arguments, finger_um=None if finger is None else finger[inside])
            expected = reference.vgs_for_current(*arguments, None if finger is None else finger[inside])
            worst[("vgs", finger is not None, where)] = float(np.max(np.abs(solved - expected)))
    for (quantity, finger, where), difference in worst.items():
        unit = "V" if quantity == "vgs" else "relative"
        print(f"{label} {corner} {device} {quantity:4s} finger {'on ' if finger else 'off'} {where:13s} {difference:.2e} {unit}")
    return worst


def check(worst):
    for (quantity, _, _), difference in worst.items():
        if quantity == "vgs":
            assert difference < VGS_BOUND, quantity
        elif quantity in tables.LOG_QUANTITIES:
            assert difference < LOG_BOUND, quantity
        else:
            assert difference < LINEAR_BOUND, quantity


@pytest.mark.parametrize("device", tables.DEVICES)
def test_slice_agrees_with_double_precision(device):
    check(compare("slice", SLICE, "tt", device, 400, 1))


@pytest.mark.parametrize("device", tables.DEVICES)
def test_built_tables_agree_with_double_precision(device):
    # A few points on the full grid; a missing build/tables fails here with its `make tables` hint
    check(compare("build", BUILT, "tt", device, 60, 2))


def test_reference_returns_the_stored_node():
    # The reference itself must hand back the table at a node, or it proves nothing
    table = tables.Tables(SLICE).table("tt")
    reference = Reference(table, "sg13_hv_nmos")
    stored = table["sg13_hv_nmos/gm"][1, 1, 4, 6] / reference.width
    found = reference.at("gm", np.array([1.0]), np.array([1.2]), np.array([1.3]), np.array([0.9]))[0]
    print(f"reference gm at a node {found:.6e}, stored {stored:.6e}")
    assert found == pytest.approx(stored, rel=1e-12)


@pytest.mark.parametrize("window", [4, 5, 19])
def test_vgs_does_not_depend_on_the_window(window):
    # A window of four nodes leaves no node to spare, so nearly every point reads its whole column
    table_set = tables.Tables(SLICE)
    device = tables.Device(table_set, "sg13_hv_pmos", "tt")
    reference = Reference(table_set.table("tt"), "sg13_hv_pmos")
    generator = np.random.default_rng(3)
    l_um, vgs, vds, vsb, finger_um = points(reference, 200, generator, on_nodes=False)
    inside = (vgs > reference.vgs[1]) & (vgs < reference.vgs[-2])
    arguments = (l_um[inside], reference.at("id", l_um, vgs, vds, vsb, finger_um)[inside], vds[inside], vsb[inside])
    usual = device.vgs_for_current(*arguments, finger_um=finger_um[inside])
    device.window = window
    solved = device.vgs_for_current(*arguments, finger_um=finger_um[inside])
    expected = reference.vgs_for_current(*arguments, finger_um[inside])
    print(f"window of {window} nodes: largest VGS difference {np.max(np.abs(solved - usual)):.2e} V from the usual window, "
          f"{np.max(np.abs(solved - expected)):.2e} V from double precision")
    assert np.max(np.abs(solved - usual)) < 1e-12
    assert np.max(np.abs(solved - expected)) < VGS_BOUND
