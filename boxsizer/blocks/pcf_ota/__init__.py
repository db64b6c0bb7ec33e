# pcf_ota as a block of the sizing tool

import dataclasses
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ... import optimize, pcf, tables
from ...optimize import SpecError, Variable, number, picofarads
from ...sizing import KIT, MIN_LENGTH_UM
from . import bias, topology
from .verilog_a import write_model as write_verilog_a

NAME = "pcf_ota"

# Units of each device, fixed by the rows of the layout script
UNITS = {"pair": 4, "load1a": 2, "load1b": 2, "driver": 2, "cascode": 2, "load2a": 2, "load2b": 2, "casdiode": 1}
MIRROR_GROUPS = ("ref", "tail1", "tail2", "casbias")

# Rows of the layout and the groups that share each row
ROWS = {"bias": ("ref", "tail1", "tail2", "casbias"), "pair": ("pair",), "driver": ("driver",),
        "cascode": ("cascode",), "load1": ("load1a", "load1b"), "casdiode": ("casdiode",), "load2": ("load2a", "load2b")}

# Rows of the specification that the block holds, by the name the limits give them
BINDING = ("dc_gain", "gbw", "phase_margin", "supply_current")

# Guard bands for wiring and extraction, each with its range
GUARD = {"gain_db": (0, 20), "gbw_fraction": (0, 1), "pm_deg": (0, 30), "current_fraction": (0, 1)}

# Share of the area limit kept free for the error of the outline estimate
AREA_MARGIN = 0.05

# Variables of the search with their bounds; the finger counts of the tails are whole numbers
VARIABLES = (
    Variable("pair_l", 0.4, 2.0), Variable("pair_w", 40.0, 800.0),
    Variable("load1_l", 0.45, 10.0), Variable("load1a_w", 2.0, 80.0), Variable("load1_ratio", 0.3, 0.98, "ratio"),
    Variable("driver_l", 0.4, 4.0), Variable("driver_w", 4.0, 120.0),
    Variable("cascode_l", 0.4, 2.0), Variable("cascode_w", 4.0, 160.0),
    Variable("load2_l", 0.45, 16.0), Variable("load2a_w", 4.0, 80.0), Variable("load2_ratio", 0.97, 1.0, "ratio"),
    Variable("mirror_l", 0.45, 4.0), Variable("mirror_finger", 2.0, 10.0),
    Variable("casdiode_l", 0.45, 4.0), Variable("casdiode_w", 2.0, 80.0),
    Variable("cc_side", 8.0, 30.0),
    Variable("tail1_fingers", 8, 36, "count"), Variable("tail2_fingers", 2, 16, "count"),
)
NAMES = tuple(variable.name for variable in VARIABLES)
INTEGER = np.array([variable.kind == "count" for variable in VARIABLES])


# Settings of the input

@dataclass
class Settings:
    ibias_ua: float
    saturation_margin_v: float
    mismatch_sigma: float
    cap_bottom_fraction: float
    wire_ff: dict
    max_finger_um: float
    min_pair_fingers: int
    limits: dict
    gbw_load_pf: float
    gain_load_pf: float
    loads_pf: tuple
    bus_edge_um: float
    bus_pitch_um: float
    column_um: float
    band_um: float


def read_layout_rules(script):
    try:
        text = Path(script).read_text()
    except FileNotFoundError:
        raise SpecError(script, "", "the layout script does not exist") from None
    found = {}
    for key in ("bus_edge", "bus_pitch", "column_max", "band_max"):
        match = re.search(rf"^\s*{key}\s+([0-9.]+)", text, re.MULTILINE)
        if not match:
            raise SpecError(script, key, "the layout script's rule dict has no such entry")
        found[key] = float(match[1])
    return found


def read_limits(spec):
    """The bound of every binding row, and the loads that the rows name."""
    limits_path = spec.sources["limits"]
    found = {}
    for name in BINDING:
        row = spec.rows.get(name)
        if row is None:
            raise SpecError(limits_path, f"spec.{name}", "the specification has no such binding row")
        if row.min is None and row.max is None:
            raise SpecError(limits_path, f"spec.{name}", "has no limit")
        found[name] = row.min if row.min is not None else row.max
    loads = spec.rows["phase_margin"].at.get("cload")
    if not isinstance(loads, list) or not loads:
        raise SpecError(limits_path, "spec.phase_margin.at.cload", "must list the loads")
    loads_pf = tuple(picofarads(load, limits_path, "spec.phase_margin.at.cload") for load in loads)
    gbw_load = picofarads(spec.rows["gbw"].at.get("cload"), limits_path, "spec.gbw.at.cload")
    gain_load = picofarads(spec.rows["dc_gain"].at.get("cload"), limits_path, "spec.dc_gain.at.cload")
    found["area"] = optimize.area_limit(spec.rows, limits_path)
    return found, loads_pf, gbw_load, gain_load


def read_settings(data, spec):
    """The block's own sections of the input: bias, design conditions and layout limits."""
    path = spec.path
    for corner in spec.corners:
        if "vicm" not in corner.params:
            where, _, index = corner.source.rpartition(": ")
            raise SpecError(where or spec.sources["config"], f"{index or corner.name}.params.vicm", "missing")
    limits, loads, gbw_load, gain_load = read_limits(spec)
    design, layout = data.get("design"), data.get("layout")
    if not isinstance(layout, dict) or not isinstance(layout.get("script"), str):
        raise SpecError(path, "layout.script", "missing or not a path")
    rules = read_layout_rules(layout["script"])
    return Settings(
        ibias_ua=float(number(data.get("bias"), "ibias_ua", path, "bias.", 1, 100)),
        saturation_margin_v=float(number(design, "saturation_margin_v", path, "design.", 0, 1)),
        mismatch_sigma=float(number(design, "mismatch_sigma", path, "design.", 0, 10)),
        cap_bottom_fraction=float(number(design, "cap_bottom_fraction", path, "design.", 0, 0.1)),
        wire_ff={node: float(number(design, f"wire_{node}_ff", path, "design.", 0, 10000)) for node in ("n1", "n3", "out")},
        max_finger_um=float(number(layout, "max_finger_um", path, "layout.", 1, 50)),
        min_pair_fingers=int(number(layout, "min_pair_fingers", path, "layout.", 1, 100, integer=True)),
        limits=limits, gbw_load_pf=gbw_load, gain_load_pf=gain_load, loads_pf=loads,
        bus_edge_um=rules["bus_edge"], bus_pitch_um=rules["bus_pitch"], column_um=rules["column_max"],
        band_um=rules["band_max"],
    )


def without_wiring(spec):
    """A copy of the input with no wiring capacitance, for the predictions of the schematic."""
    settings = dataclasses.replace(spec.settings, wire_ff={node: 0.0 for node in spec.settings.wire_ff})
    return dataclasses.replace(spec, settings=settings)


# Drawn sizes of the candidates

def bus_needs(spec):
    """Least finger width of each row, from the source and drain buses it must hold."""
    needs = {}
    for row, groups in ROWS.items():
        nets = set()
        for group in groups:
            model, devices = topology.GROUPS[group]
            nets.add("VDD" if model == "sg13_hv_pmos" else "VSS")
            for device in devices:
                drain, _, source, _ = topology.TRANSISTORS[device]
                nets.update((drain, source))
        needs[row] = 2 * spec.bus_edge_um + (len(nets) - 1) * spec.bus_pitch_um
    return {group: needs[row] for row, groups in ROWS.items() for group in groups}


def units_of(fingers):
    """Units of a mirror output: the most fingers per unit, up to five, that divide the count evenly."""
    per_unit = max(d for d in range(1, 6) if fingers % d == 0)
    return fingers // per_unit, per_unit


@dataclass
class Design:
    """Candidates decoded into drawn sizes, as arrays over the candidates."""

    w: dict
    l: dict
    finger: dict
    fingers: dict
    units: dict
    currents_ua: dict
    cc_side: np.ndarray
    area_um2: np.ndarray
    layout_slack: np.ndarray
    outline_um2: np.ndarray

    def sizes(self):
        return {group: (self.w[group], self.l[group], self.finger[group]) for group in topology.GROUPS}

    def pick(self, index):
        take = lambda values: {key: np.asarray(value)[index] for key, value in values.items()}
        return Design(take(self.w), take(self.l), take(self.finger), take(self.fingers), take(self.units),
                      take(self.currents_ua), np.asarray(self.cc_side)[index], np.asarray(self.area_um2)[index],
                      np.asarray(self.layout_slack)[index], np.asarray(self.outline_um2)[index])


def decode(x, spec, smooth=False):
    """Drawn sizes of each candidate: finger counts follow from the widths, widths lie on the grid.

    smooth leaves counts fractional and widths off the grid, so that a gradient search sees no steps.
    """
    x = np.atleast_2d(np.asarray(x, dtype=float))
    grid = (lambda v: np.asarray(v, dtype=float)) if smooth else optimize.snap
    value = {name: x[:, index] for index, name in enumerate(NAMES)}
    ideal = tables.FINGER_WIDTH_UM
    widest = spec.max_finger_um
    need = bus_needs(spec)
    w, l, finger, fingers, units = {}, {}, {}, {}, {}

    def fold(total, count_units, least_per_unit=1):
        # Fingers near the tables' own width, never wider than the rows allow
        if smooth:
            return np.maximum(np.maximum(total / (count_units * ideal), total / (count_units * widest)), least_per_unit)
        per_unit = np.maximum(np.round(total / (count_units * ideal)), np.ceil(total / (count_units * widest) - 1e-9))
        return np.maximum(per_unit, least_per_unit)

    # Single groups
    for group, count, least in (("pair", 4, -(-spec.min_pair_fingers // 4)), ("driver", 2, 1), ("cascode", 2, 1), ("casdiode", 1, 1)):
        per_unit = fold(value[f"{group}_w"], count, least)
        finger[group] = grid(value[f"{group}_w"] / (count * per_unit))
        fingers[group], units[group] = per_unit * count, np.full(len(x), count)
        l[group] = grid(value[f"{group}_l"])

    # Load pairs share one finger count
    for pair in ("load1", "load2"):
        first, second = f"{pair}a", f"{pair}b"
        per_unit = fold(value[f"{first}_w"], 2)
        finger[first] = grid(value[f"{first}_w"] / (2 * per_unit))
        finger[second] = grid(value[f"{first}_w"] * value[f"{pair}_ratio"] / (2 * per_unit))
        for group in (first, second):
            fingers[group], units[group] = per_unit * 2, np.full(len(x), 2)
            l[group] = grid(value[f"{pair}_l"])

    # Mirrors of the reference, one finger per reference current
    counts = {"ref": np.ones(len(x)), "casbias": np.ones(len(x)),
              "tail1": np.round(value["tail1_fingers"]), "tail2": np.round(value["tail2_fingers"])}
    for group, count in counts.items():
        finger[group] = grid(value["mirror_finger"])
        fingers[group] = count
        units[group] = np.array([units_of(int(c))[0] for c in count])
        l[group] = grid(value["mirror_l"])
    for group in topology.GROUPS:
        w[group] = finger[group] * fingers[group]
        l[group] = np.maximum(l[group], MIN_LENGTH_UM[topology.GROUPS[group][0]])
    currents = {"tail1_ua": counts["tail1"] * spec.ibias_ua, "tail2_ua": counts["tail2"] * spec.ibias_ua,
                "casbias_ua": counts["casbias"] * spec.ibias_ua}

    # Room for the buses, and no finger wider than a row
    slack = np.min(np.stack([np.minimum(finger[g] - need[g], widest - finger[g]) for g in topology.GROUPS]), axis=0)

    # Gate area of every device and dummy, and both capacitors
    area = sum(w[g] * l[g] * len(topology.GROUPS[g][1]) for g in topology.GROUPS)
    area = area + dummy_area(finger, fingers, units, l, spec, smooth)
    cc_side = grid(value["cc_side"])
    area = area + 2 * cc_side ** 2
    outline = outline_area(finger, fingers, units, l, cc_side, spec, smooth)
    return Design(w, l, finger, fingers, units, currents, cc_side, area, slack, outline)


def folded_rows(finger, fingers, units, l, spec, smooth=False):
    """Rows of each row group once folded to the width of its column, by group of ROWS."""
    found = {}
    for row, groups in ROWS.items():
        # A finger takes its length plus a contacted source or drain, about 0.78 um in the kit's
        # generator, and each unit 1.6 um more for its end diffusion and the gap to the next
        width = sum((fingers[g] * (l[g] + 0.78) + units[g] * 1.6) * len(topology.GROUPS[g][1]) for g in groups)
        limit = spec.band_um if row == "load2" else spec.column_um

        # The pair's units are split over an upper and a lower row, each folded on its own
        halves = 2 if row == "pair" else 1
        share = width / (halves * limit)
        found[row] = halves * (np.maximum(share, 1.0) if smooth else np.ceil(share))
    return found


def dummy_area(finger, fingers, units, l, spec, smooth=False):
    """Two one-finger dummies at the ends of every row."""
    rows = folded_rows(finger, fingers, units, l, spec, smooth)
    return sum(2 * rows[row] * finger[groups[0]] * l[groups[0]] for row, groups in ROWS.items())


# Outline of the layout script's floorplan, from its rows as drawn for two sizings: each row of
# the left column and the bottom band takes its finger width and 2.8 um, the column and band take
# 14.1 um more in height, and the width is 95.9 um and the side of Cc. The folding of the rows is
# estimated, and the estimate read 12129, 7055 and 14689 um2 for layouts of 12130 and 6904 um2
# and for the hand sizing's 10474 um2, whose wide input pair it overestimates.
ROW_EXTRA_UM = 2.8
HEIGHT_EXTRA_UM = 14.1
WIDTH_EXTRA_UM = 95.9
STACKED = ("bias", "pair", "driver", "cascode", "load2")


def outline_area(finger, fingers, units, l, cc_side, spec, smooth=False):
    """Estimated bounding box of the layout in um2."""
    rows = folded_rows(finger, fingers, units, l, spec, smooth)
    height = HEIGHT_EXTRA_UM + sum(rows[row] * (finger[ROWS[row][0]] + ROW_EXTRA_UM) for row in STACKED)
    return height * (WIDTH_EXTRA_UM + cc_side)


# Constraints and figures

def layout_constraints(design, spec):
    """Room for the buses in every row, and the outline estimate inside the area limit."""
    return [("layout", design.layout_slack),
            ("area", 1 - design.outline_um2 / (spec.limits["area"] * (1 - AREA_MARGIN)))]


def evaluate_corner(design, spec, table_set, corner, smooth=False, shared=None):
    """Slack of every constraint of the population at one corner, and its predicted figures.

    shared keeps the operating points of the corners evaluated before, by table set, supply and
    input common mode, because two corners that differ only in the capacitor case share them.
    """
    shared = {} if shared is None else shared
    count = len(design.area_um2)
    guard = spec.guard
    limit = spec.limits
    held = []

    def hold(name, values, load=None):
        held.append((name, load, np.asarray(values, dtype=float) * np.ones(count)))

    if "mismatch" not in shared:
        shared["mismatch"] = bias.mismatch_parameters()
    mismatch = shared["mismatch"]
    vicm = corner.params["vicm"]
    key = (corner.table, corner.vdd, vicm)
    if key not in shared:
        shared[key] = bias.operating_point(table_set, corner.name, design.sizes(), spec.ibias_ua * 1e-6, corner.vdd, vicm,
                                           bias.SMALL_SIGNAL)
    point = shared[key]
    values = bias.small_signal(point)
    cc = optimize.capacitor(corner, design.cc_side)

    # Add the wiring of each node, which the layout draws beside the devices
    values["c1"] = values["c1"] + spec.wire_ff["n1"] * 1e-15
    values["c3"] = values["c3"] + spec.wire_ff["n3"] * 1e-15
    c2 = values["c2"] + spec.cap_bottom_fraction * cc + spec.wire_ff["out"] * 1e-15
    r1 = pcf.r1(values["gds1"], values["gds3a"], values["gds3b"], values["gm3a"], values["gm3b"])
    r2 = pcf.r2(values["gds5"], values["gm7"], values["gmb7"], values["gds7"], values["gds9a"], values["gds9b"],
                values["gm9a"], values["gm9b"])
    pole = pcf.cascode_pole(values["gm7"], values["gmb7"], values["c3"])

    # Rounding both halves of a load pair to the grid moves 1/R1 or 1/R2 by up to half a
    # step of each. Off the grid, the gain is held that far towards the lower resistance and the
    # mismatch limit that far towards the higher, so that the window between them holds a grid point.
    share = optimize.GRID_UM / 2 if smooth else 0.0
    step = {"r1": share * (values["gm3a"] / design.finger["load1a"] + values["gm3b"] / design.finger["load1b"]),
            "r2": share * (values["gm9a"] / design.finger["load2a"] + values["gm9b"] / design.finger["load2b"])}
    gain = pcf.dc_gain(values["gm1"], 1 / (1 / r1 + step["r1"]), values["gm5"], 1 / (1 / r2 + step["r2"]))
    gain_db = np.sign(gain) * 20 * np.log10(np.abs(gain))
    record = {"gain_db": gain_db, "supply_ua": point.currents["supply"] * 1e6, "r1": r1, "r2": r2,
              "gm5r1": values["gm5"] * r1, "cc": cc}

    # Binding rows, each less its guard band
    hold("dc_gain", (gain_db - limit["dc_gain"] - guard["gain_db"]) / guard["gain_db"])
    for load in spec.loads_pf:
        numerator, denominator = pcf.polynomials_many(values["gm1"], r1, values["c1"], values["gm5"], r2, c2, cc,
                                                      load * 1e-12, pole, values["input_delay"], values["driver_delay"])
        gbw_hz, margin = pcf.loop_figures_many(numerator, denominator)
        record[f"gbw_mhz_{load:g}p"] = gbw_hz / 1e6
        record[f"pm_deg_{load:g}p"] = margin
        hold("phase_margin", (margin - limit["phase_margin"] - guard["pm_deg"]) / guard["pm_deg"], load)
        if load == spec.gbw_load_pf:
            target = limit["gbw"] * (1 + guard["gbw_fraction"])
            hold("gbw", gbw_hz / 1e6 / target - 1, load)
    supply = limit["supply_current"] * (1 - guard["current_fraction"])
    hold("supply_current", 1 - record["supply_ua"] / supply)

    # Every device saturated with margin, and every bias inside the tables
    for group in topology.GROUPS:
        hold(f"saturation:{group}", (point.margin(group) - spec.saturation_margin_v) / spec.saturation_margin_v)
    hold("tables", np.where(point.off_grid, -1.0, 1.0))

    # 1/R1 and 1/R2 positive under the mismatch of each load pair, and bound (24) at the
    # smallest load with the largest R1 that this mismatch gives
    # The four load halves are NMOS, so their gm sigmas are looked up together
    loads = ("load1a", "load1b", "load2a", "load2b")

    def together(values):
        return bias.stacked(*values, shape=(count,))

    sigma = dict(zip(loads, bias.gm_sigma(
        table_set, corner.name, topology.GROUPS["load1a"][0], together(design.w[g] for g in loads),
        together(design.l[g] for g in loads), *(together(point.devices[g][key] for g in loads) for key in ("vgs", "vds", "vsb")),
        mismatch, together(design.finger[g] for g in loads))))
    shifted = {}
    for stage, first, second, conductance in (("r1", "load1a", "load1b", 1 / r1), ("r2", "load2a", "load2b", 1 / r2)):
        spread = np.hypot(sigma[first], sigma[second])
        shifted[stage] = conductance - spec.mismatch_sigma * spread - step[stage]
        hold(f"mismatch:{stage}", shifted[stage] / np.abs(conductance))
    worst_r1 = 1 / np.maximum(shifted["r1"], 1e-12)
    smallest = min(spec.loads_pf) * 1e-12
    bound = pcf.stability_slack(c2, np.full(count, smallest), cc, values["gm5"], worst_r1)
    hold("bound_24", bound / ((c2 + smallest) / cc))
    record["bound_24"] = bound
    return held, record


def grid_steps(candidate, design, spec):
    """One grid step of the narrow half of each load pair, in the units of its ratio variable."""
    return [(NAMES.index(column), optimize.GRID_UM / design.finger[group][0])
            for column, group in (("load1_ratio", "load1a"), ("load2_ratio", "load2a"))]


# Layout estimates of a sizing file, for the area report

def layout_estimates(loaded, spec):
    """Dummy rows and outline of the sizing tool for one sizing file."""
    groups = loaded.groups
    finger = {name: group.finger_width_um for name, group in groups.items()}
    fingers = {name: group.fingers for name, group in groups.items()}
    units = {name: group.units for name, group in groups.items()}
    length = {name: group.l_um for name, group in groups.items()}
    rows = folded_rows(finger, fingers, units, length, spec)
    dummies = {}
    for row, members in ROWS.items():
        first = members[0]
        count = 2 * float(rows[row])
        dummies[first] = (count, round(count * finger[first] * length[first], 6))
    outline = float(outline_area(finger, fingers, units, length, loaded.cc_w_um, spec))
    return dummies, outline, WIDTH_EXTRA_UM + loaded.cc_w_um


# Sizing file

def sizing_text(spec, evaluation, command, schematic=None):
    """The sizing file of one candidate, with the predicted figure of every row at every corner.

    schematic, where given, is the evaluation of the same candidate without wiring, whose
    figures are written as well for comparison with a simulation of the schematic.
    """
    design = evaluation.design
    lines = [f"# Sizing of {NAME}. Generated by `{command}` from the device tables;",
             "# do not edit. Widths are the total width of one device in um, and",
             "# fingers and units are counted per device.", "",
             f'cell = "{NAME}"', f'kit = "{KIT}"', f'source = "{command}"', "",
             "[bias]", f"ibias_ua = {optimize.number_text(spec.ibias_ua)}", "",
             "[currents]"]
    for key in ("tail1_ua", "tail2_ua", "casbias_ua"):
        lines.append(f"{key} = {optimize.number_text(design.currents_ua[key][0])}")
    side = optimize.number_text(design.cc_side[0], 3)
    lines += ["", "[capacitor]", f"w_um = {side}", f"l_um = {side}"]
    for group, (model, devices) in topology.GROUPS.items():
        quoted = ", ".join(f'"{d}"' for d in devices)
        lines += ["", f"[group.{group}]", f'model = "{model}"', f"devices = [{quoted}]",
                  f"w_um = {optimize.number_text(design.w[group][0])}", f"l_um = {optimize.number_text(design.l[group][0], 3)}",
                  f"fingers = {int(design.fingers[group][0])}", f"units = {int(design.units[group][0])}"]

    # Predictions, each row as the tool evaluates it before its guard band
    lines += ["", "# Predicted figures of every row at every corner, from the device tables and the", "# equations of the PCF paper, before the guard bands"]
    area = evaluation.area_um2[0]
    lines += ["", "[predicted]", f"gate_and_capacitor_area_um2 = {area:.1f}"]
    blocks = [("predicted", evaluation)]
    if schematic is not None:
        blocks.append(("schematic", schematic))
        lines += ["", "# predicted.<corner> holds the wiring of spec.toml, schematic.<corner> leaves it out"]
    for name, source in blocks:
        for corner, record in source.figures.items():
            lines += ["", f"[{name}.{corner}]"]
            lines.append(f"dc_gain_db = {float(record['gain_db'][0]):.2f}")
            lines.append(f"gbw_mhz = {float(record[f'gbw_mhz_{spec.gbw_load_pf:g}p'][0]):.2f}")
            for load in spec.loads_pf:
                lines.append(f"phase_margin_deg_{load:g}p = {float(record[f'pm_deg_{load:g}p'][0]):.2f}")
            lines.append(f"supply_current_ua = {float(record['supply_ua'][0]):.1f}")
            lines.append(f"gm5_r1 = {float(record['gm5r1'][0]):.3f}")
            lines.append(f"r2_mohm = {float(record['r2'][0]) / 1e6:.3f}")
    return "\n".join(lines) + "\n"
