# Operating point of pcf_ota from the device tables

import re
from dataclasses import dataclass

import numpy as np

from ... import pcf, tables
from ...sizing import KIT, kit_root
from .topology import GROUPS

ITERATIONS = 6

# Quantities of each group that small_signal and the saturation margins read
SMALL_SIGNAL = ("gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdg", "cdd", "csb", "cjd", "cjs", "cgsol", "cgdol", "vdsat")


@dataclass
class OperatingPoint:
    """Node voltages, branch currents and the small-signal values of every group, as arrays."""

    nodes: dict
    currents: dict
    devices: dict
    off_grid: np.ndarray

    def margin(self, group):
        """VDS less VDSAT of one device of the group, in V."""
        device = self.devices[group]
        return device["vds"] - device["vdsat"]


def stacked(*arrays, shape):
    """Arrays of one shape stacked on a new first axis, each broadcast to shape first."""
    return np.stack([np.broadcast_to(np.asarray(array, dtype=float), shape) for array in arrays])


def clip(device, vds, vsb):
    """Hold VDS and VSB on the grid, and say where they had to move by more than a millivolt."""
    held_vds = np.clip(vds, device.vds[0], device.vds[-1])
    held_vsb = np.clip(vsb, device.vsb[0], device.vsb[-1])
    moved = (np.abs(held_vds - vds) > 1e-3) | (np.abs(held_vsb - vsb) > 1e-3)
    return held_vds, held_vsb, moved


def solve_current(device, l_um, id_per_um, vds, vsb, finger_um):
    """VGS for a current density, held inside the table's current range; also where it had to be held."""
    vds, vsb, moved = clip(device, vds, vsb)
    vgs, held = device.vgs_for_current(l_um, id_per_um, vds, vsb, held=True, finger_um=finger_um)
    return vgs, moved | held


def diode(device, l_um, id_per_um, start, finger_um):
    """Gate-drain voltage of a diode-connected device at a current density."""
    voltage, moved = start, False
    for _ in range(ITERATIONS):
        voltage, moved = solve_current(device, l_um, id_per_um, voltage, 0.0 * voltage, finger_um)
    return voltage, moved


def operating_point(table_set, corner, sizes, ibias, vdd, vicm, quantities=tables.QUANTITIES):
    """Solve the balanced operating point of pcf_ota at one corner.

    sizes maps each group to (w_um, l_um) or (w_um, l_um, finger_um) of one device, as numbers or
    arrays of candidates, the finger width being the tables' own where it is left out; ibias is
    the reference current in A. Voltages are in V, currents in A, small-signal values in S and F.
    The halves of each load pair must have the same length. quantities names what is looked up
    for each group at the end (SMALL_SIGNAL is what small_signal and the margins need).
    """
    nmos = tables.Device(table_set, "sg13_hv_nmos", corner)
    pmos = tables.Device(table_set, "sg13_hv_pmos", corner)
    kind = {group: nmos if model == "sg13_hv_nmos" else pmos for group, (model, _) in GROUPS.items()}
    w = {group: np.asarray(sizes[group][0], dtype=float) for group in GROUPS}
    l = {group: np.asarray(sizes[group][1], dtype=float) for group in GROUPS}
    finger = {group: np.asarray(sizes[group][2] if len(sizes[group]) > 2 else tables.FINGER_WIDTH_UM, dtype=float)
              for group in GROUPS}
    shape = np.broadcast_shapes(*(w[g].shape for g in w), *(l[g].shape for g in l), np.shape(ibias))
    off_grid = np.zeros(shape, dtype=bool)

    # Hold every length and finger width on the tables, and mark the candidates that needed it
    for group in GROUPS:
        lengths = kind[group].lengths
        held = np.clip(l[group], lengths[0], lengths[-1])
        off_grid |= np.abs(held - l[group]) > 1e-9
        l[group] = held
        widest, narrowest = 1 / kind[group].inverse_fingers[0], 1 / kind[group].inverse_fingers[-1]
        held = np.clip(finger[group], narrowest, widest)
        off_grid |= np.abs(held - finger[group]) > 1e-9
        finger[group] = held

    # Both halves of a load pair see the same VGS, so they are solved as one device whose
    # finger width gives the width-weighted mean of their 1/(finger width)
    for pair, first, second in (("load1", "load1a", "load1b"), ("load2", "load2a", "load2b")):
        finger[pair] = (w[first] + w[second]) / (w[first] / finger[first] + w[second] / finger[second])

    # Reference diode MB1
    vref, moved = diode(pmos, l["ref"], ibias / w["ref"], np.full(shape, 1.0), finger["ref"])
    off_grid |= moved

    # Start from the hand sizing's nodes and sweep the branches until they settle
    node = {"tail1": np.full(shape, vicm + 1.1), "tail2": np.full(shape, 2.3), "n1": np.full(shape, 1.0),
            "n3": np.full(shape, 1.9), "out": np.full(shape, 1.2), "vcas": np.full(shape, 0.7), "vref": vref}
    # Each sweep looks up the groups of one kind together, stacked on a first axis, because a
    # lookup costs about as much for one candidate as for a population
    mirrors, diodes, stack = ("tail1", "tail2", "casbias"), ("casdiode", "load1", "load2"), ("pair", "driver", "cascode")
    mirror_l, mirror_finger = stacked(*(l[g] for g in mirrors), shape=shape), stacked(*(finger[g] for g in mirrors), shape=shape)
    diode_l = stacked(l["casdiode"], l["load1a"], l["load2a"], shape=shape)
    diode_finger = stacked(*(finger[g] for g in diodes), shape=shape)
    stack_l, stack_finger = stacked(*(l[g] for g in stack), shape=shape), stacked(*(finger[g] for g in stack), shape=shape)
    for _ in range(ITERATIONS):
        vds, vsb, moved = clip(pmos, vdd - stacked(node["tail1"], node["tail2"], node["vcas"], shape=shape), 0.0)
        drawn = pmos.at(mirror_l, vref, vds, vsb, ("id",), finger_um=mirror_finger)["id"]
        current = {group: w[group] * drawn[index] for index, group in enumerate(mirrors)}
        moved_now = np.any(moved, axis=0)

        # Both halves of a load pair see the same VGS and VDS while the outputs are balanced
        density = stacked(current["casbias"] / w["casdiode"], current["tail1"] / 2 / (w["load1a"] + w["load1b"]),
                          current["tail2"] / 2 / (w["load2a"] + w["load2b"]), shape=shape)
        voltage, moved = solve_current(nmos, diode_l, density, stacked(node["vcas"], node["n1"], node["out"], shape=shape),
                                       0.0, diode_finger)
        node["vcas"], node["n1"], node["out"] = voltage
        moved_now |= np.any(moved, axis=0)

        # Each source follower of the stack takes its gate and drain as the sweep found them
        density = stacked(current["tail1"] / 2 / w["pair"], current["tail2"] / 2 / w["driver"],
                          current["tail2"] / 2 / w["cascode"], shape=shape)
        vds = stacked(node["tail1"] - node["n1"], node["tail2"] - node["n3"], node["n3"] - node["out"], shape=shape)
        vsb = stacked(vdd - node["tail1"], vdd - node["tail2"], vdd - node["n3"], shape=shape)
        vsg, moved = solve_current(pmos, stack_l, density, vds, vsb, stack_finger)
        node["tail1"], node["tail2"], node["n3"] = vicm + vsg[0], node["n1"] + vsg[1], node["vcas"] + vsg[2]
        moved_now |= np.any(moved, axis=0)
    off_grid |= moved_now
    current["ref"] = np.broadcast_to(ibias, shape)
    current["supply"] = current["ref"] + current["tail1"] + current["tail2"] + current["casbias"]

    # Terminal voltages of one device of each group, as magnitudes
    bias = {
        "ref": (vref, vref, 0.0),
        "tail1": (vref, vdd - node["tail1"], 0.0),
        "tail2": (vref, vdd - node["tail2"], 0.0),
        "casbias": (vref, vdd - node["vcas"], 0.0),
        "casdiode": (node["vcas"], node["vcas"], 0.0),
        "pair": (node["tail1"] - vicm, node["tail1"] - node["n1"], vdd - node["tail1"]),
        "load1a": (node["n1"], node["n1"], 0.0),
        "load1b": (node["n1"], node["n1"], 0.0),
        "driver": (node["tail2"] - node["n1"], node["tail2"] - node["n3"], vdd - node["tail2"]),
        "cascode": (node["n3"] - node["vcas"], node["n3"] - node["out"], vdd - node["n3"]),
        "load2a": (node["out"], node["out"], 0.0),
        "load2b": (node["out"], node["out"], 0.0),
    }
    # Look up every group of one kind at once
    devices = {}
    for device in (nmos, pmos):
        names = [group for group in bias if kind[group] is device]
        vgs, vds, vsb = (stacked(*(bias[group][index] for group in names), shape=shape) for index in range(3))
        held_vds, held_vsb, moved = clip(device, vds, vsb)
        held_vgs = np.clip(vgs, device.vgs[0], device.vgs[-1])
        off_grid |= np.any(moved | (np.abs(held_vgs - vgs) > 1e-3), axis=0)
        values = device.at(stacked(*(l[g] for g in names), shape=shape), held_vgs, held_vds, held_vsb, quantities,
                           finger_um=stacked(*(finger[g] for g in names), shape=shape))
        for index, group in enumerate(names):
            scaled = {q: v[index] if q in tables.BIAS_QUANTITIES else v[index] * w[group] for q, v in values.items()}
            devices[group] = scaled | {"vgs": vgs[index], "vds": vds[index], "vsb": vsb[index], "finger": finger[group]}
    return OperatingPoint(node, current, devices, off_grid)


# Mismatch of the load devices

MISMATCH_FILE = "libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"


def mismatch_parameters():
    """delvto (V um) and factuo (um) of both hv devices, from the kit's mismatch library."""
    path = kit_root(KIT) / MISMATCH_FILE
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise tables.TableError(f"{path}: no such file, so the kit's mismatch can't be read") from None
    found = {}
    for device in tables.DEVICES:
        values = []
        for name in ("delvto", "factuo"):
            match = re.search(rf"^\.param\s+{device.replace('sg13_', 'sg13g2_')}_{name}_mm\s*=\s*(\S+)", text, re.MULTILINE)
            if not match:
                raise tables.TableError(f"{path}: has no {device.replace('sg13_', 'sg13g2_')}_{name}_mm")
            values.append(float(match[1]))
        found[device] = tuple(values)
    return found


def gm_sigma(table_set, corner, device, w_um, l_um, vgs, vds, vsb, parameters, finger_um=None):
    """One sigma of gm of one device at a held VGS, from its threshold and mobility mismatch.

    Every argument may carry leading axes, for several groups of one device at once.
    """
    delvto, factuo = parameters[device]
    area = np.sqrt(np.asarray(w_um) * np.asarray(l_um))
    looked_up = tables.Device(table_set, device, corner)
    step = 0.005
    vds, vsb, _ = clip(looked_up, vds, vsb)
    vgs = np.clip(vgs, looked_up.vgs[0] + step, looked_up.vgs[-1] - step)
    l_um = np.clip(l_um, looked_up.lengths[0], looked_up.lengths[-1])
    if finger_um is not None:
        finger_um = np.clip(finger_um, 1 / looked_up.inverse_fingers[-1], 1 / looked_up.inverse_fingers[0])

    # Look up gm a step above, a step below and at VGS together
    offsets = np.array([step, -step, 0.0]).reshape((3,) + (1,) * np.ndim(vgs))
    upper, lower, gm = looked_up.at(l_um, vgs + offsets, vds, vsb, ("gm",), finger_um=finger_um)["gm"]
    slope = (upper - lower) / (2 * step) * w_um
    return np.hypot(slope * delvto / area, gm * w_um * factuo / area)


# Small-signal values of the amplifier

def small_signal(point):
    """Conductances and node capacitances of pcf_ota at an operating point, with the outputs balanced.

    gm5 is the part of M5's transconductance that the cascode passes on, because ro5 takes the rest.

    Returns a dict of arrays in S, F and s: the inputs of the equations (gm1 to gds9b, gmb7),
    the node capacitances c1 and c2 without Cc or the load, c3 at the cascode node N3, and the
    transcapacitance delays Cdg/gm of M1 and of the path through M5 and M7. The path takes the
    delay of the cascode as Cdg/(gm + gmb) of M7, a first-order estimate of the charge that its
    drain draws when its source moves.
    """
    d = point.devices
    values = {
        "gm1": d["pair"]["gm"], "gds1": d["pair"]["gds"], "gmb1": d["pair"]["gmb"],
        "gm3a": d["load1a"]["gm"], "gds3a": d["load1a"]["gds"],
        "gm3b": d["load1b"]["gm"], "gds3b": d["load1b"]["gds"],
        "gm5": d["driver"]["gm"] * (d["cascode"]["gm"] + d["cascode"]["gmb"])
               / (d["cascode"]["gm"] + d["cascode"]["gmb"] + d["driver"]["gds"]),
        "gds5": d["driver"]["gds"], "gmb5": d["driver"]["gmb"],
        "gm7": d["cascode"]["gm"], "gmb7": d["cascode"]["gmb"], "gds7": d["cascode"]["gds"],
        "gm9a": d["load2a"]["gm"], "gds9a": d["load2a"]["gds"],
        "gm9b": d["load2b"]["gm"], "gds9b": d["load2b"]["gds"],
        "gds_tail1": d["tail1"]["gds"], "gds_tail2": d["tail2"]["gds"],
        "input_delay": np.maximum(d["pair"]["cdg"], 0.0) / d["pair"]["gm"],
        "driver_delay": (np.maximum(d["driver"]["cdg"], 0.0) / d["driver"]["gm"]
                         + np.maximum(d["cascode"]["cdg"], 0.0) / (d["cascode"]["gm"] + d["cascode"]["gmb"])),
    }
    gate, drain, miller = {}, {}, {}
    for group in d:
        gate[group], drain[group], miller[group] = tables.node_capacitances(d[group])

    # N1 and OUTP from (8) and (10), with the gain from N1 to the cascode node N3 for the Miller term of M5
    n3_gain = -values["gm5"] / (values["gm7"] + values["gmb7"])
    values["c1"] = pcf.c1(gate["load1a"], drain["load1a"], gate["load1b"], drain["load1b"], miller["load1b"],
                          gate["driver"], miller["driver"], drain["pair"], miller["pair"], n3_gain)
    values["c2"] = pcf.c2(gate["load2a"], drain["load2a"], gate["load2b"], drain["load2b"], miller["load2b"],
                          drain["cascode"], miller["cascode"])

    # N3 carries M5's drain and M7's source
    cascode = d["cascode"]
    values["c3"] = (drain["driver"] + miller["driver"] + cascode["cgs"] + cascode["cgsol"]
                    + np.maximum(cascode["csb"], 0.0) + cascode["cjs"])
    return values
