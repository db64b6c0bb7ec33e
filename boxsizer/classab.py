# Quiescent point and output swing of classab_buffer from the device tables

import math
from dataclasses import dataclass, field

import numpy as np

from . import tables
from .blocks import BlockError

LOAD_OHM = 10e3
SWEEPS = 3
CASCODE_ITERATIONS = 4
LEFT_ITERATIONS = 3
BISECTIONS = 22
TAIL_BISECTIONS = 14

CELL = "classab_buffer"

# The heading of the predictions in the sizing file, which predict() writes from here to the end
HEADING = "# Predicted quiescent point and swing at every corner and crossing."


class PredictError(BlockError):
    """A sizing, corner or table that the buffer's model can't use, with what is wrong named."""


@dataclass
class Prediction:
    """The buffer's DC point at one corner: currents in uA, voltages in V."""

    corner: str
    vdd: float
    iq_out_ua: float
    supply_ua: float
    high_v: float
    low_v: float
    nodes: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)


class Group:
    """One device of a sized group at one corner, its current and gate voltage from the tables.

    checked refuses fingers outside the tables' width correction; unchecked, as in the search,
    they are looked up at the nearest width that the tables hold, and the search's own
    constraint on the finger width holds them in.
    """

    def __init__(self, table_set, corner, group, checked=True):
        self.name = group.name
        self.device = tables.Device(table_set, group.model, corner)
        self.w, self.l, self.finger = group.w_um, group.l_um, group.finger_width_um
        low, high = self.device.inverse_fingers[0], self.device.inverse_fingers[-1]
        inverse = 1 / np.asarray(self.finger, dtype=float)
        outside = (inverse < low * (1 - 1e-9)) | (inverse > high * (1 + 1e-9))
        if checked and np.any(outside):
            finger = np.asarray(self.finger, dtype=float).flat[int(np.argmax(outside))]
            raise PredictError(f"group.{group.name}: fingers of {finger:g} um lie outside the tables' "
                               f"{1 / high:g} to {1 / low:g} um")
        self.finger = 1 / np.clip(inverse, low, high)

    def current(self, vgs, vds, vsb):
        """Drain current in A. Below the tables' first VDS the triode current is extended as
        a*VDS + b*VDS**2 through the origin and the first two columns of the table."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vgs, vds, vsb)))
        grid = self.device.vds
        vsb = np.clip(vsb, self.device.vsb[0], self.device.vsb[-1])
        vgs = np.clip(vgs, self.device.vgs[0], self.device.vgs[-1])
        held = np.clip(vds, grid[0], grid[-1])

        def at(v):
            return self.w * self.device.at(self.l, vgs, v, vsb, quantities=("id",), finger_um=self.finger)["id"]

        current = at(held)
        low = vds < grid[0]
        if np.any(low):
            first, second = at(np.full(vds.shape, grid[0])), at(np.full(vds.shape, grid[1]))
            b = (second * grid[0] - first * grid[1]) / (grid[0] * grid[1] * (grid[1] - grid[0]))
            a = first / grid[0] - b * grid[0]
            v = np.maximum(vds, 0.0)
            current = np.where(low, a * v + b * v * v, current)
        return current[()] if current.ndim == 0 else current

    def vgs(self, current, vds, vsb):
        """Gate-source voltage in V at which the device carries current (A)."""
        vds = np.clip(vds, self.device.vds[0], self.device.vds[-1])
        vsb = np.clip(vsb, self.device.vsb[0], self.device.vsb[-1])
        vgs, _ = self.device.vgs_for_current(self.l, np.asarray(current) / self.w, vds, vsb, held=True,
                                             finger_um=self.finger)
        return vgs

    def diode(self, current, vsb=0.0):
        """Gate-drain voltage of the device connected as a diode."""
        voltage = 1.0
        for _ in range(3):
            voltage = self.vgs(current, voltage, vsb)
        return voltage


def bisect(function, low, high, count=BISECTIONS):
    """Root of an increasing function between low and high, for arrays of candidates too."""
    for _ in range(count):
        middle = 0.5 * (low + high)
        above = function(middle) > 0
        high, low = np.where(above, middle, high), np.where(above, low, middle)
    root = 0.5 * (low + high)
    return root[()] if np.ndim(root) == 0 else root


@dataclass
class OperatingPoint:
    """The buffer's DC point at one input level: node voltages in V, branch currents in A, and the
    bias of one device of each group as (vgs, vds, vsb, id), magnitudes, as numbers or arrays.
    instances holds the same for the devices of the left branch, whose bias differs from the
    device of their group that devices holds."""

    nodes: dict
    currents: dict
    devices: dict
    supply: object
    iq_p: object
    iq_n: object
    instances: dict = field(default_factory=dict)


def mirror_guesses(groups, ibias, topology):
    """Each mirror's current by its finger ratio, the first guess of the solution."""
    fed = getattr(topology, "REFERENCE_CURRENTS", {})
    others = getattr(topology, "MIRROR_REFERENCES", {})
    current = {}
    for name in sorted(topology.MIRRORS, key=lambda n: n in others):
        reference = others.get(name, topology.REFERENCE)
        into = current[next(m for m in topology.MIRRORS if topology.MIRRORS[m] == fed[reference])] if reference in fed else ibias
        current[name] = into * np.asarray(groups[name].fingers, dtype=float) / np.asarray(groups[reference].fingers, dtype=float)
    return current


def operating_point(g, ibias, vdd, vin, load_a, guesses):
    """Solve the follower with its input at vin and load_a drawn out of OUT (negative: sunk into it).

    g maps each group to its Group at the corner, and guesses holds the mirror currents by finger
    ratio. The summing stage is solved first, each tail at the VDS that its pair leaves it and
    each mirror output at its own VDS; then both translinear loops, each output device at its own
    VDS and each class-AB transistor and upper diode at its own VSB.
    """
    current = dict(guesses)
    vout = vin
    v_ref = g["ref"].diode(ibias)
    fp, fn = vdd - 0.7, 0.6
    for _ in range(SWEEPS):
        # Bias voltages: the NMOS reference, the cascode gates and the class-AB stacks
        nb = g["nref"].diode(current["nfeed"])
        vcn = g["vcndiode"].diode(current["vcnfeed"])
        vcp = vdd - g["vcpdiode"].diode(current["vcpsink"])
        nd = g["dn1"].diode(current["abfeed"])
        vabn = nd + g["dn2"].diode(current["abfeed"], vsb=nd)
        pd = vdd - g["dp1"].diode(current["absink"])
        vabp = pd - g["dp2"].diode(current["absink"], vsb=vdd - pd)

        # Each mirror output at its own VDS
        for name, vds in (("nfeed", vdd - nb), ("vcnfeed", vdd - vcn), ("abfeed", vdd - vabn)):
            current[name] = g[name].current(v_ref, vds, 0.0)
        for name, vds in (("vcpsink", vcp), ("absink", vabp), ("sink", fn)):
            current[name] = g[name].current(nb, vds, 0.0)

        # Input pairs, each tail at the VDS that its pair leaves it: a pair whose gates lie too
        # near its tail's rail leaves the tail in triode and carries what the tail still gives
        def n_excess(tail):
            return g["tailn"].current(nb, tail, 0.0) - 2 * g["npair"].current(vin - tail, fp - tail, tail)

        def p_excess(tail):
            return 2 * g["ppair"].current(tail - vin, tail - fn, vdd - tail) - g["tailp"].current(v_ref, vdd - tail, 0.0)

        tailn = bisect(n_excess, 0.0, vin, TAIL_BISECTIONS)
        tailp = bisect(p_excess, vin, vdd, TAIL_BISECTIONS)
        current["tailn"] = g["tailn"].current(nb, tailn, 0.0)
        current["tailp"] = g["tailp"].current(v_ref, vdd - tailp, 0.0)
        i_n, i_p = current["tailn"] / 2, current["tailp"] / 2

        # Summing stage: the branch current below, the mirror on top, and the cascode sources
        branch = current["sink"] - i_p
        top = branch + i_n
        for _ in range(CASCODE_ITERATIONS):
            fp = vcp + g["pcas"].vgs(branch, 0.5, vdd - fp)
            fn = vcn - g["ncas"].vgs(branch, 0.5, fn)

    # Both translinear loops: the class-AB pair shares the branch current. The output device
    # that carries less is the unknown, and the other carries the load current more.
    def outputs(small):
        return small + np.maximum(load_a, 0.0), small + np.maximum(-np.asarray(load_a), 0.0)

    def gates(small):
        out_p, out_n = outputs(small)
        return g["outn"].vgs(out_n, vout, 0.0), vdd - g["outp"].vgs(out_p, vdd - vout, 0.0)

    def ab_excess(log_small):
        gn, gp = gates(np.exp(log_small))
        shared = g["abn"].current(vabn - gn, gp - gn, gn) + g["abp"].current(gp - vabp, gp - gn, vdd - gp)
        return branch - shared

    small = np.exp(bisect(ab_excess, math.log(1e-9), math.log(5e-3)))
    iq_p, iq_n = outputs(small)
    gn, gp = gates(small)
    i_abn = g["abn"].current(vabn - gn, gp - gn, gn)

    # The cascodes' sources again, each cascode now at the VDS that the output gates leave it
    for _ in range(CASCODE_ITERATIONS):
        fp = vcp + g["pcas"].vgs(branch, fp - gp, vdd - fp)
        fn = vcn - g["ncas"].vgs(branch, gn - fn, fn)

    # The left branch: M5 at its current sets X1, its floating source sets X2, and its cascodes'
    # sources FP1 and FN1 follow from their own VDS, which differ from those of the right branch
    fp1, fn1 = fp, fn
    for _ in range(LEFT_ITERATIONS):
        x1 = vdd - g["top"].vgs(top, vdd - fp1, 0.0)

        def float_excess(x2):
            return branch - g["abn"].current(vabn - x2, x1 - x2, x2) - g["abp"].current(x1 - vabp, x1 - x2, vdd - x1)

        x2 = bisect(float_excess, 0.0, x1, TAIL_BISECTIONS)
        fp1 = vcp + g["pcas"].vgs(branch, fp1 - x1, vdd - fp1)
        fn1 = vcn - g["ncas"].vgs(branch, x2 - fn1, fn1)

    # The whole supply: every branch that a PMOS draws from VDD
    supply = (ibias + current["nfeed"] + current["vcnfeed"] + current["tailp"] + 2 * top + current["abfeed"]
              + current["vcpsink"] + current["absink"] + iq_p)

    nodes = dict(NB=nb, VCN=vcn, VCP=vcp, ND=nd, VABN=vabn, PD=pd, VABP=vabp, TAILN=tailn, TAILP=tailp,
                 FP=fp, FN=fn, FP1=fp1, FN1=fn1, GN=gn, GP=gp, X1=x1, X2=x2, REF=vdd - v_ref, OUT=vout)
    currents = dict(current, branch=branch, top=top, abn=i_abn, abp=branch - i_abn, pair_n=i_n, pair_p=i_p)

    # One device of each group: VGS, VDS, VSB and its current, all as magnitudes
    devices = {
        "ref": (v_ref, v_ref, 0.0, ibias), "nfeed": (v_ref, vdd - nb, 0.0, current["nfeed"]),
        "nref": (nb, nb, 0.0, current["nfeed"]), "vcnfeed": (v_ref, vdd - vcn, 0.0, current["vcnfeed"]),
        "vcndiode": (vcn, vcn, 0.0, current["vcnfeed"]), "vcpsink": (nb, vcp, 0.0, current["vcpsink"]),
        "vcpdiode": (vdd - vcp, vdd - vcp, 0.0, current["vcpsink"]),
        "tailp": (v_ref, vdd - tailp, 0.0, current["tailp"]),
        "ppair": (tailp - vin, tailp - fn, vdd - tailp, i_p),
        "tailn": (nb, tailn, 0.0, current["tailn"]), "npair": (vin - tailn, fp - tailn, tailn, i_n),
        "top": (vdd - x1, vdd - fp, 0.0, top), "pcas": (fp - vcp, fp - gp, vdd - fp, branch),
        "ncas": (vcn - fn, gn - fn, fn, branch), "sink": (nb, fn, 0.0, current["sink"]),
        "abp": (gp - vabp, gp - gn, vdd - gp, branch - i_abn), "abn": (vabn - gn, gp - gn, gn, i_abn),
        "abfeed": (v_ref, vdd - vabn, 0.0, current["abfeed"]), "dn2": (vabn - nd, vabn - nd, nd, current["abfeed"]),
        "dn1": (nd, nd, 0.0, current["abfeed"]), "absink": (nb, vabp, 0.0, current["absink"]),
        "dp2": (pd - vabp, pd - vabp, vdd - pd, current["absink"]), "dp1": (vdd - pd, vdd - pd, 0.0, current["absink"]),
        "outp": (vdd - gp, vdd - vout, 0.0, iq_p), "outn": (gn, vout, 0.0, iq_n),
    }
    # The devices of the left branch whose bias differs from the one of their group above
    i_mnf = g["abn"].current(vabn - x2, x1 - x2, x2)
    instances = {
        "M7": (fp1 - vcp, fp1 - x1, vdd - fp1, branch), "M11": (vcn - fn1, x2 - fn1, fn1, branch),
        "MPF": (x1 - vabp, x1 - x2, vdd - x1, branch - i_mnf), "MNF": (vabn - x2, x1 - x2, x2, i_mnf),
    }
    return OperatingPoint(nodes, currents, devices, supply, iq_p, iq_n, instances)


def swing(g, point, vdd):
    """VDD less the highest output and the lowest output into 10 kOhm to VDD/2, in V.

    The follower driven to a rail holds each output device in triode with its gate at the far level
    of the summing stage: the PMOS gate at the NMOS cascode's source with the sink's whole current
    in it (the PMOS pair is off with its input at VDD), and the NMOS gate likewise at the PMOS
    cascode's source.
    """
    mid = vdd / 2
    nodes = point.nodes
    fn, fp = nodes["FN"], nodes["FP"]
    gp_low = nodes["VCN"] - g["ncas"].vgs(point.currents["sink"], 0.5, fn)
    gn_high = nodes["VCP"] + g["pcas"].vgs(point.currents["sink"] - point.currents["pair_p"], 0.5, vdd - fp)
    high = bisect(lambda h: g["outp"].current(vdd - gp_low, h, 0.0) - (mid - h) / LOAD_OHM, 0.0, mid)
    low = bisect(lambda v: g["outn"].current(gn_high, v, 0.0) - (mid - v) / LOAD_OHM, 0.0, mid)
    return high, low, gp_low, gn_high


def plain(value):
    return float(value) if np.ndim(value) == 0 else np.asarray(value, dtype=float)


def predict(sizing, table_set, corner, vdd):
    """The quiescent point of the follower at VDD/2 and its swing into 10 kOhm to VDD/2 at corner."""
    if sizing.cell != CELL:
        raise PredictError(f"{sizing.path}: cell {sizing.cell!r} is not {CELL}")
    g = {name: Group(table_set, corner, group) for name, group in sizing.groups.items()}
    ibias = sizing.ibias_ua * 1e-6
    guesses = mirror_guesses(sizing.groups, ibias, sizing.topology)
    point = operating_point(g, ibias, vdd, vdd / 2, 0.0, guesses)
    high, low, gp_low, gn_high = swing(g, point, vdd)
    nodes = dict(point.nodes, GP_low=gp_low, GN_high=gn_high)
    currents = {name: value * 1e6 for name, value in point.currents.items()}
    return Prediction(corner, vdd, plain(point.iq_p * 1e6), plain(point.supply * 1e6), plain(high), plain(low),
                      {k: plain(v) for k, v in nodes.items()}, {k: plain(v) for k, v in currents.items()})


def predict_all(sizing, table_set, corners):
    """Predictions at every corner, each a Corner with name and vdd."""
    return [predict(sizing, table_set, corner.name, corner.vdd) for corner in corners]


def predictions_text(predictions, command):
    lines = [HEADING,
             f"# Written by `{command}` from the device tables. The build never writes them",
             "# again, so the op bench holds a changed circuit to this prediction. iq_out_ua is the",
             "# output pair's current, supply_ua the whole supply current with the reference, high_v",
             "# and low_v the output's distance from each rail into 10 kOhm to VDD/2."]
    for prediction in predictions:
        lines += ["", f"[predicted.{prediction.corner}]",
                  f"iq_out_ua = {prediction.iq_out_ua:.2f}",
                  f"supply_ua = {prediction.supply_ua:.2f}",
                  f"high_v = {prediction.high_v:.5f}",
                  f"low_v = {prediction.low_v:.5f}"]
    return "\n".join(lines) + "\n"


def kept(text):
    """The part of a sizing file's text that predict keeps: all before the predictions."""
    head = text.split(HEADING)[0]
    if any(line.startswith("[predicted") for line in head.splitlines()):
        raise PredictError("the sizing file has [predicted] tables without the heading that predict writes; "
                           "remove them or restore the heading")
    return head.rstrip("\n") + "\n"


def with_predictions(text, predictions, command):
    """The text of a sizing file with its predictions replaced by these."""
    return kept(text) + "\n" + predictions_text(predictions, command)
