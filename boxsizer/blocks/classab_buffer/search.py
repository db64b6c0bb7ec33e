# classab_buffer as a block of the sizing tool: variables, drawn sizes, constraints and the sizing file

import dataclasses
from dataclasses import dataclass

import numpy as np

from ... import classab, optimize
from ...optimize import SpecError, Variable, number, picofarads
from ...sizing import KIT, MIN_LENGTH_UM
from . import loop, topology

NAME = "classab_buffer"

# Guard bands for wiring and extraction, each with its range. peak_db keeps every local maximum of
# the loop gain above its first crossing this far below 0 dB.
GUARD = {"pm_deg": (0, 30), "gbw_fraction": (0, 1), "current_fraction": (0, 1), "swing_v": (0, 0.3), "peak_db": (0, 20)}

# Binding rows that the block holds: the specification's swings and the project's own rows
ROWS = {"swing_high": "max", "swing_low": "max", "phase_margin_loads": "min", "gbw_loads": "min", "iq_max": "max",
        "margin_all_levels": "min"}

# Input levels of the rows' inlevel: -1 is 0.5 V, 0 is VDD/2 and 1 is VDD - 0.5 V
LEVEL_NAMES = {-1: "low", 0: "mid", 1: "high"}

# Units of the slacks of the margin at every level and of the loop gain's peaks
MARGIN_UNIT_DEG = 5.0
PEAK_UNIT_DB = 3.0

# Distances from either rail that the search may hold as input levels
RAIL_DISTANCE_V = (0.5, 1.5)

# Variables of the search with their bounds; the finger counts of the mirrors are whole numbers.
# The widths of the lower diodes of the class-AB stacks, dn1_w and dp1_w, set the output
# quiescent current through the translinear loops; they take the length of the output devices.
VARIABLES = (
    Variable("npair_w", 4.0, 80.0), Variable("npair_l", 0.45, 4.0),
    Variable("ppair_w", 4.0, 120.0), Variable("ppair_l", 0.4, 4.0),
    Variable("tailn_fingers", 1, 8, "count"), Variable("tailp_fingers", 1, 8, "count"),
    Variable("sink_fingers", 2, 16, "count"),
    Variable("top_w", 2.0, 40.0), Variable("top_l", 0.4, 4.0),
    Variable("pcas_w", 2.0, 40.0), Variable("ncas_w", 2.0, 40.0), Variable("cas_l", 0.45, 2.0),
    Variable("abn_w", 2.0, 20.0), Variable("abp_w", 2.0, 40.0), Variable("ab_l", 0.45, 2.0),
    Variable("outn_w", 8.0, 200.0), Variable("outp_w", 20.0, 600.0), Variable("out_l", 0.45, 1.5),
    Variable("dn1_w", 2.0, 20.0), Variable("dp1_w", 2.0, 60.0),
    Variable("vcn_l", 1.0, 16.0), Variable("vcp_l", 1.0, 16.0),
    Variable("nmirror_l", 0.45, 8.0), Variable("pmirror_l", 0.4, 8.0),
    Variable("cc_side", 6.0, 30.0),
)
NAMES = tuple(variable.name for variable in VARIABLES)

# Mirrors of fixed finger counts, each finger as wide as the narrowest the tables hold: the PMOS
# mirrors copy the reference diode ref and take the length pmirror_l, the NMOS mirrors copy nref
# and take nmirror_l
FIXED = {"ref": ("pmirror_l", 4), "nfeed": ("pmirror_l", 2), "vcnfeed": ("pmirror_l", 1), "abfeed": ("pmirror_l", 2),
         "nref": ("nmirror_l", 2), "vcpsink": ("nmirror_l", 1), "absink": ("nmirror_l", 2)}

# Mirror outputs whose finger counts are variables, with the finger of their reference
COUNTED = {"tailp": ("tailp_fingers", "ref"), "tailn": ("tailn_fingers", "nref"), "sink": ("sink_fingers", "nref")}

# The upper diodes are this much wider than their class-AB transistor, as the stack carries
# about this much more current than each class-AB transistor at rest
UPPER_DIODE_SCALE = 1.5

# Diode-connected groups, which can't leave saturation, and the pairs with the tail of each
DIODES = ("ref", "nref", "vcndiode", "vcpdiode", "dn1", "dn2", "dp1", "dp2")
FLOATING = ("MPF", "MNF")
ENDS = {"low": ("ppair", "tailp"), "high": ("npair", "tailn")}


@dataclass
class Settings:
    ibias_ua: float
    saturation_margin_v: float
    class_ab_share: float
    load_ohm: float
    loads_pf: tuple
    levels: tuple
    limits: dict
    margin_loads_pf: tuple
    from_rail_v: tuple
    max_finger_um: float
    min_finger_um: float


def read_limits(spec):
    """The bound of every row that the block holds, the loads and the input levels of the loop rows."""
    found = {}
    for name, side in ROWS.items():
        row = spec.rows.get(name)
        if row is None:
            raise SpecError(spec.sources["config"], f"spec.{name}", "no such binding row in the specification or configuration")
        bound = getattr(row, side)
        if bound is None:
            raise SpecError(spec.sources["config"], f"spec.{name}", f"has no {side}")
        found[name] = bound
    at = spec.rows["phase_margin_loads"].at
    where = spec.sources["config"]
    loads = at.get("cload")
    if not isinstance(loads, list) or not loads:
        raise SpecError(where, "spec.phase_margin_loads.at.cload", "must list the loads")
    levels = at.get("inlevel")
    if not isinstance(levels, list) or not levels or any(level not in LEVEL_NAMES for level in levels):
        raise SpecError(where, "spec.phase_margin_loads.at.inlevel", f"must list input levels among {sorted(LEVEL_NAMES)}")
    if spec.rows["gbw_loads"].at != at:
        raise SpecError(where, "spec.gbw_loads.at", "must hold the loads and levels of phase_margin_loads")
    loads_pf = tuple(picofarads(load, where, "spec.phase_margin_loads.at.cload") for load in loads)
    margin_loads = spec.rows["margin_all_levels"].at.get("cload")
    if not isinstance(margin_loads, list) or not margin_loads:
        raise SpecError(where, "spec.margin_all_levels.at.cload", "must list the loads")
    margin_loads_pf = tuple(picofarads(load, where, "spec.margin_all_levels.at.cload") for load in margin_loads)
    return found, loads_pf, tuple(levels), margin_loads_pf


def read_levels(data, path):
    """The input levels that the search holds besides the three of phase_margin_loads, as distances
    from either rail in V."""
    table = data.get("levels")
    if not isinstance(table, dict):
        raise SpecError(path, "levels", "must be a table with from_rail_v")
    distances = table.get("from_rail_v")
    low, high = RAIL_DISTANCE_V
    if (not isinstance(distances, list) or not distances
            or any(isinstance(d, bool) or not isinstance(d, (int, float)) or not low <= d <= high for d in distances)):
        raise SpecError(path, "levels.from_rail_v", f"must list distances in V from {low:g} to {high:g}")
    return tuple(sorted(float(d) for d in set(distances)))


def read_settings(data, spec):
    """The block's own sections of the input: bias, design conditions and layout limits."""
    path = spec.path
    limits, loads, levels, margin_loads = read_limits(spec)
    design, layout = data.get("design"), data.get("layout")
    settings = Settings(
        ibias_ua=float(number(data.get("bias"), "ibias_ua", path, "bias.", 1, 100)),
        saturation_margin_v=float(number(design, "saturation_margin_v", path, "design.", 0, 1)),
        class_ab_share=float(number(design, "class_ab_share", path, "design.", 0.01, 0.5)),
        load_ohm=float(number(design, "load_ohm", path, "design.", 1, 1e9)),
        loads_pf=loads, levels=levels, limits=limits, margin_loads_pf=margin_loads, from_rail_v=read_levels(data, path),
        max_finger_um=float(number(layout, "max_finger_um", path, "layout.", 2, 10)),
        min_finger_um=float(number(layout, "min_finger_um", path, "layout.", 2, 10)),
    )
    if settings.min_finger_um > settings.max_finger_um:
        raise SpecError(path, "layout.min_finger_um", "is above layout.max_finger_um")
    return settings


def without_wiring(spec):
    """The input as it is: the buffer has no layout yet, so its sizing holds no wiring."""
    return dataclasses.replace(spec)


# Drawn sizes of the candidates

class Sized:
    """One group of the candidates, its sizes as arrays: what boxsizer.classab reads of a group."""

    def __init__(self, name, model, w_um, l_um, fingers):
        self.name, self.model = name, model
        self.w_um, self.l_um, self.fingers = w_um, l_um, fingers

    @property
    def finger_width_um(self):
        return self.w_um / self.fingers

    def tiled(self, times):
        tile = lambda value: np.tile(np.asarray(value, dtype=float), times)
        return Sized(self.name, self.model, tile(self.w_um), tile(self.l_um), tile(self.fingers))


@dataclass
class Design:
    """Candidates decoded into drawn sizes, as arrays over the candidates."""

    groups: dict
    units: dict
    currents_ua: dict
    cc_side: np.ndarray
    area_um2: np.ndarray
    layout_slack: np.ndarray

    def pick(self, index):
        take = lambda value: np.asarray(value)[index]
        groups = {name: Sized(g.name, g.model, take(g.w_um), take(g.l_um), take(g.fingers)) for name, g in self.groups.items()}
        return Design(groups, {k: take(v) for k, v in self.units.items()}, {k: take(v) for k, v in self.currents_ua.items()},
                      take(self.cc_side), take(self.area_um2), take(self.layout_slack))


def decode(x, spec, smooth=False):
    """Drawn sizes of each candidate: the fewest fingers no wider than the rows allow, on the grid.

    smooth leaves counts fractional and widths off the grid, so that a gradient search sees no steps.
    """
    x = np.atleast_2d(np.asarray(x, dtype=float))
    count = len(x)
    grid = (lambda v: np.asarray(v, dtype=float)) if smooth else optimize.snap
    value = {name: x[:, index] for index, name in enumerate(NAMES)}
    widest = spec.max_finger_um

    def folded(total, per=1):
        # Fingers in multiples of per, each no wider than the rows allow
        fingers = total / widest if smooth else np.ceil(total / (per * widest) - 1e-9) * per
        return np.maximum(fingers, per)

    # The variable groups: width and length of one device
    widths = {"npair": (value["npair_w"], value["npair_l"], 2), "ppair": (value["ppair_w"], value["ppair_l"], 2),
              "top": (value["top_w"], value["top_l"], 1), "pcas": (value["pcas_w"], value["cas_l"], 1),
              "ncas": (value["ncas_w"], value["cas_l"], 1), "abn": (value["abn_w"], value["ab_l"], 1),
              "abp": (value["abp_w"], value["ab_l"], 1),
              "dn2": (UPPER_DIODE_SCALE * grid(value["abn_w"]), value["ab_l"], 1),
              "dp2": (UPPER_DIODE_SCALE * grid(value["abp_w"]), value["ab_l"], 1),
              "outn": (value["outn_w"], value["out_l"], 1), "outp": (value["outp_w"], value["out_l"], 1),
              "dn1": (value["dn1_w"], value["out_l"], 1), "dp1": (value["dp1_w"], value["out_l"], 1),
              "vcndiode": (np.full(count, spec.min_finger_um), value["vcn_l"], 1),
              "vcpdiode": (np.full(count, spec.min_finger_um), value["vcp_l"], 1)}
    groups, units = {}, {}
    for name, (total, length, per) in widths.items():
        fingers = folded(total, per)
        finger = grid(total / fingers)
        model = topology.GROUPS[name][0]
        groups[name] = Sized(name, model, finger * fingers, np.maximum(grid(length), MIN_LENGTH_UM[model]), fingers)
        units[name] = np.full(count, float(per))

    # The bias as drawn by hand, and the mirrors whose finger counts are variables
    lengths = {name: np.maximum(grid(value[name]), MIN_LENGTH_UM[model])
               for name, model in (("pmirror_l", "sg13_hv_pmos"), ("nmirror_l", "sg13_hv_nmos"))}
    for name, (length, fingers) in FIXED.items():
        groups[name] = Sized(name, topology.GROUPS[name][0], np.full(count, fingers * spec.min_finger_um), lengths[length],
                             np.full(count, float(fingers)))
        units[name] = np.ones(count)
    for name, (variable, reference) in COUNTED.items():
        fingers = value[variable] if smooth else np.round(value[variable])
        groups[name] = Sized(name, topology.GROUPS[name][0], fingers * spec.min_finger_um, groups[reference].l_um, fingers)
        units[name] = np.ones(count)

    # Mirror currents by finger ratio
    ratios = classab.mirror_guesses(groups, spec.ibias_ua, topology)
    currents = {topology.MIRRORS[name]: ratios[name] for name in topology.MIRRORS}

    # Every finger inside the width range of the tables and the rows
    slack = np.min(np.stack([np.minimum(g.finger_width_um - spec.min_finger_um, widest - g.finger_width_um) / spec.min_finger_um
                             for g in groups.values()]), axis=0)

    # Gate area of every device and two one-finger dummies beside each group, and both capacitors
    area = sum(g.w_um * g.l_um * len(topology.GROUPS[name][1]) + 2 * g.finger_width_um * g.l_um for name, g in groups.items())
    cc_side = grid(value["cc_side"])
    area = area + len(topology.CAPACITORS) * cc_side ** 2
    return Design(groups, units, currents, cc_side, area, slack)


def layout_constraints(design, spec):
    """Every finger within the width range of the tables and the rows."""
    return [("layout", design.layout_slack)]


def grid_steps(candidate, design, spec):
    """No single grid step moves a figure of the buffer far, so the repair has nothing to try."""
    return []


# Constraints and figures

def levels_of(spec, vdd):
    return np.array([vdd / 2 + level * (vdd / 2 - 0.5) for level in spec.levels])


def all_levels(spec, vdd):
    """The input levels of the search at a supply, in V: the three of phase_margin_loads first, then
    each distance of from_rail_v above ground and below VDD that they do not hold already."""
    levels = list(levels_of(spec, vdd))
    for distance in spec.from_rail_v:
        for level in (distance, vdd - distance):
            if all(abs(level - held) > 1e-6 for held in levels):
                levels.append(level)
    return np.array(levels)


def level_name(spec, index, vin):
    return LEVEL_NAMES[spec.levels[index]] if index < len(spec.levels) else f"{vin:.2f}V"


def evaluate_corner(design, spec, table_set, corner, smooth=False, shared=None):
    """Slack of every constraint of the population at one corner, and its predicted figures.

    The operating point of every candidate is solved at each input level together. shared keeps
    the points of the corners evaluated before, by table set and supply, because two corners that
    differ only in the capacitor case share them.
    """
    shared = {} if shared is None else shared
    count = len(design.area_um2)
    limit, guard = spec.limits, spec.guard
    vdd = corner.vdd
    levels = all_levels(spec, vdd)
    vin = np.repeat(levels, count)
    held = []

    def hold(name, values, load=None):
        held.append((name, load, np.asarray(values, dtype=float) * np.ones(count)))

    key = (corner.table, vdd)
    if key not in shared:
        groups = {name: classab.Group(table_set, corner.name, g.tiled(len(levels)), checked=False)
                  for name, g in design.groups.items()}
        guesses = classab.mirror_guesses(groups_of(design, len(levels)), spec.ibias_ua * 1e-6, topology)
        point = classab.operating_point(groups, spec.ibias_ua * 1e-6, vdd, vin, (vin - vdd / 2) / spec.load_ohm, guesses)
        values = loop.small_signal(groups, point)
        high, low, _, _ = classab.swing(groups, point, vdd)
        shared[key] = (point, values, high, low)
    point, values, high, low = shared[key]

    def at_level(array, index):
        return np.broadcast_to(np.asarray(array, dtype=float), vin.shape).reshape(len(levels), count)[index]

    mid = spec.levels.index(0) if 0 in spec.levels else None
    record = {}
    if mid is not None:
        supply = at_level(point.supply, mid) * 1e6
        record.update(supply_ua=supply, iq_out_ua=at_level(point.iq_p, mid) * 1e6,
                      high_v=at_level(high, mid), low_v=at_level(low, mid))
        hold("iq_max", 1 - supply / (limit["iq_max"] * (1 - guard["current_fraction"])))

        # Both class-AB transistors conduct at rest, so that each output gate is held by one. A
        # branch that carries nothing, because the PMOS pair takes all of the sinks' current,
        # has no share at all.
        branch = at_level(point.currents["branch"], mid)
        smaller = np.minimum(at_level(point.currents["abn"], mid), at_level(point.currents["abp"], mid))
        share = np.where(branch > 0, smaller / np.where(branch > 0, branch, 1.0), 0.0)
        record["ab_share"] = share
        hold("class_ab_share", (share - spec.class_ab_share) / spec.class_ab_share)

        for name, swing in (("swing_high", record["high_v"]), ("swing_low", record["low_v"])):
            hold(name, (limit[name] - guard["swing_v"] - swing) / limit[name])

        # Every device saturated with margin at rest, the diodes aside, and the cascodes of the left
        # branch each at its own bias. The left floating source MPF, MNF is left out: it only
        # passes the left branch's current to the mirror, and where its VSG, set by the stacks less
        # M5's, puts it in triode, X2 moves towards X1, which gives M11 more VDS and leaves the
        # mirror's input where M5 holds it.
        biases = [(group, bias) for group, bias in point.devices.items() if group not in DIODES]
        biases += [(name, bias) for name, bias in point.instances.items() if name not in FLOATING]
        for name, (_, vds, _, _) in biases:
            margin = at_level(vds - values[name]["vdsat"], mid)
            hold(f"saturation:{name}", (margin - spec.saturation_margin_v) / spec.saturation_margin_v)

    # At each end the pair that still conducts, and its tail
    for level, end in ((-1, "low"), (1, "high")):
        if level in spec.levels:
            index = spec.levels.index(level)
            for group in ENDS[end]:
                margin = at_level(point.devices[group][1] - values[group]["vdsat"], index)
                hold(f"saturation:{group}:{end}", (margin - spec.saturation_margin_v) / spec.saturation_margin_v)

    # The loop gain at every load and input level: the margin is the least over every downward
    # crossing, and every local maximum above the first crossing stays peak_db below 0 dB
    cm = np.tile(optimize.capacitor(corner, design.cc_side), len(levels))
    loads = sorted(set(spec.loads_pf) | set(spec.margin_loads_pf))
    gains = loop.loop_gains(values, cm, spec.load_ohm, np.array(loads) * 1e-12)
    margins, unities, peaks = loop.loop_figures(gains)
    least = np.full(count, np.inf)
    least_level, least_load, most = np.zeros(count), np.zeros(count), np.full(count, loop.NO_PEAK_DB)
    for column, load in enumerate(loads):
        for index, level in enumerate(levels):
            name = level_name(spec, index, level)
            pm, peak = at_level(margins[:, column], index), at_level(peaks[:, column], index)
            if index < len(spec.levels) and load in spec.loads_pf:
                gbw = at_level(unities[:, column], index) / 1e6
                record[f"pm_deg_{name}_{load:g}p"] = pm
                record[f"gbw_mhz_{name}_{load:g}p"] = gbw
                hold(f"phase_margin_loads:{name}", (pm - limit["phase_margin_loads"] - guard["pm_deg"]) / guard["pm_deg"], load)
                hold(f"gbw_loads:{name}", gbw / (limit["gbw_loads"] * (1 + guard["gbw_fraction"])) - 1, load)
            if load in spec.margin_loads_pf:
                hold(f"margin_all_levels:{name}", (pm - limit["margin_all_levels"] - guard["pm_deg"]) / MARGIN_UNIT_DEG, load)
                lower = pm < least
                least, least_level = np.where(lower, pm, least), np.where(lower, level, least_level)
                least_load = np.where(lower, load, least_load)
            hold(f"loop_peak:{name}", (-guard["peak_db"] - peak) / PEAK_UNIT_DB, load)
            most = np.maximum(most, peak)
    record.update(pm_least_deg=least, pm_least_vin_v=least_level, pm_least_load_pf=least_load, peak_most_db=most)
    return held, record


def least(record, figure):
    """The input level, load in pF and value of the least of one figure in a corner's record, of
    equal values the first in sorted order of the level's name and the load."""
    entries = []
    for key, value in record.items():
        if key.startswith(figure + "_"):
            level, load = key[len(figure) + 1:].rsplit("_", 1)
            entries.append((float(np.asarray(value).flat[0]), level, float(load.rstrip("p"))))
    if not entries:
        raise KeyError(f"the record holds no {figure}")
    value, level, load = min(entries)
    return level, load, value


def variables_of(loaded):
    """A sizing file of the buffer in the variables of the search, as decode() reads them."""
    g = loaded.groups
    value = {"npair_w": g["npair"].w_um, "npair_l": g["npair"].l_um, "ppair_w": g["ppair"].w_um, "ppair_l": g["ppair"].l_um,
             "tailn_fingers": g["tailn"].fingers, "tailp_fingers": g["tailp"].fingers, "sink_fingers": g["sink"].fingers,
             "top_w": g["top"].w_um, "top_l": g["top"].l_um, "pcas_w": g["pcas"].w_um, "ncas_w": g["ncas"].w_um,
             "cas_l": g["pcas"].l_um, "abn_w": g["abn"].w_um, "abp_w": g["abp"].w_um, "ab_l": g["abn"].l_um,
             "outn_w": g["outn"].w_um, "outp_w": g["outp"].w_um, "out_l": g["outn"].l_um,
             "dn1_w": g["dn1"].w_um, "dp1_w": g["dp1"].w_um, "nmirror_l": g["nref"].l_um, "pmirror_l": g["ref"].l_um,
             "vcn_l": g["vcndiode"].l_um, "vcp_l": g["vcpdiode"].l_um,
             "cc_side": loaded.cc_w_um}
    return np.array([float(value[name]) for name in NAMES])


def groups_of(design, times):
    return {name: g.tiled(times) for name, g in design.groups.items()}


# Sizing file

def sizing_text(spec, evaluation, command, schematic=None):
    """The sizing file of one candidate, with its loop figures and the stored predictions of
    boxsizer.classab at every corner. The buffer has no layout, so schematic adds nothing."""
    design = evaluation.design
    lines = [f"# Sizing of {NAME}. Generated by `{command}` from the device tables;",
             "# do not edit. Widths are the total width of one device in um, and",
             "# fingers and units are counted per device. The first sizing by hand, in",
             "# doc/classab_buffer_first_sizing.md, is the start of the search.", "",
             f'cell = "{NAME}"', f'kit = "{KIT}"', f'source = "{command}"', "",
             "[bias]", f"ibias_ua = {optimize.number_text(spec.ibias_ua)}", "",
             "[currents]"]
    for key in topology.MIRRORS.values():
        lines.append(f"{key} = {optimize.number_text(design.currents_ua[key][0])}")
    side = optimize.number_text(design.cc_side[0], 3)
    lines += ["", "[capacitor]", f"w_um = {side}", f"l_um = {side}"]
    for name, (model, devices) in topology.GROUPS.items():
        group = design.groups[name]
        quoted = ", ".join(f'"{d}"' for d in devices)
        lines += ["", f"[group.{name}]", f'model = "{model}"', f"devices = [{quoted}]",
                  f"w_um = {optimize.number_text(group.w_um[0])}", f"l_um = {optimize.number_text(group.l_um[0], 3)}",
                  f"fingers = {int(round(group.fingers[0]))}", f"units = {int(design.units[name][0])}"]

    # The loop figures, each as the tool evaluates it before its guard band
    lines += ["", "# Phase margin in degrees and GBW in MHz of the loop model at every input level",
              "# (low 0.5 V, mid VDD/2, high VDD - 0.5 V) and load, before the guard bands. The margin is the",
              "# least over every downward crossing. pm_least_deg is the least margin over every level and",
              "# load that the search holds, at pm_least_vin_v and pm_least_load_pf, and peak_most_db the",
              "# greatest local maximum of the loop gain above its first crossing.", "",
              "[loop]", f"gate_and_capacitor_area_um2 = {evaluation.area_um2[0]:.1f}"]
    for corner, record in evaluation.figures.items():
        lines += ["", f"[loop.{corner}]"]
        lines += [f"{key} = {float(value[0]):.2f}" for key, value in record.items()
                  if key.startswith(("pm_deg", "gbw_mhz", "pm_least", "peak_most"))]
    predictions = [classab.Prediction(corner.name, corner.vdd, float(evaluation.figures[corner.name]["iq_out_ua"][0]),
                                      float(evaluation.figures[corner.name]["supply_ua"][0]),
                                      float(evaluation.figures[corner.name]["high_v"][0]),
                                      float(evaluation.figures[corner.name]["low_v"][0])) for corner in spec.corners]
    return "\n".join(lines) + "\n\n" + classab.predictions_text(predictions, command)
