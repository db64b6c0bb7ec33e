# Smallest-area sizing of pcf_ota

import dataclasses
import math
import re
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize as scipy_optimize

from . import bias, pcf, tables, topology
from .sizing import CELL, KIT, MIN_LENGTH_UM, PCF_OTA_GROUPS

# Widths and lengths go on a 10 nm grid, which lies on the kit's 5 nm drawing grid. Magic's
# device generators draw on 10 nm: the 6.965 um fingers of the hand sizing came out 6.97 um
# wide in the extracted netlist.
GRID_UM = 0.01
CAP_AREA_F_PER_UM2 = 1.5e-15
CAP_SCALE = {None: 1.0, "typical": 1.0, "bcs": 0.9, "wcs": 1.1}

# Units of each device, fixed by the rows of the layout script
UNITS = {"pair": 4, "load1a": 2, "load1b": 2, "driver": 2, "cascode": 2, "load2a": 2, "load2b": 2, "casdiode": 1}
MIRROR_GROUPS = ("ref", "tail1", "tail2", "casbias")

# Rows of the layout and the groups that share each row
ROWS = {"bias": ("ref", "tail1", "tail2", "casbias"), "pair": ("pair",), "driver": ("driver",),
        "cascode": ("cascode",), "load1": ("load1a", "load1b"), "casdiode": ("casdiode",), "load2": ("load2a", "load2b")}

# Rows of the specification that the tool holds, by the name the limits give them
BINDING = ("dc_gain", "gbw", "phase_margin", "supply_current")

# Slack that the polish keeps on every constraint, for the steps of drawing on the grid, and
# the rounds it takes
POLISH_MARGIN = 0.05
POLISH_ROUNDS = 8

# Share of the area limit kept free for the error of the outline estimate
AREA_MARGIN = 0.05


class SpecError(ValueError):
    """An input of `boxsizer size` that can't be used, with the file and field named."""

    def __init__(self, path, field_name, message):
        self.path, self.field = str(path), field_name
        super().__init__(f"{path}: {field_name}: {message}" if field_name else f"{path}: {message}")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    vicm: float

    @property
    def table(self):
        return tables.Corner(self.name, self.process, self.temp).key


@dataclass
class Spec:
    path: Path
    tables: Path
    output: Path
    ibias_ua: float
    guard: dict
    saturation_margin_v: float
    mismatch_sigma: float
    cap_bottom_fraction: float
    wire_ff: dict
    max_finger_um: float
    min_pair_fingers: int
    seed: int
    generations: int
    population: int
    polish_iterations: int
    limits: dict
    gbw_load_pf: float
    gain_load_pf: float
    loads_pf: tuple
    corners: list
    bus_edge_um: float
    bus_pitch_um: float
    column_um: float
    band_um: float
    start: np.ndarray = None
    sources: dict = field(default_factory=dict)


# Reading the input

def read_toml(path, owner, field_name):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(owner, field_name, f"{path} does not exist") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(path, "", f"not valid TOML ({error})") from None


def number(table, key, path, prefix, low=None, high=None, integer=False):
    name = f"{prefix}{key}"
    if not isinstance(table, dict) or key not in table:
        raise SpecError(path, name, "missing")
    value = table[key]
    kinds = (int,) if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or not math.isfinite(value):
        raise SpecError(path, name, f"{value!r} is not {'a whole number' if integer else 'a finite number'}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise SpecError(path, name, f"{value!r} lies outside {low} to {high}")
    return value


def picofarads(text, path, name):
    match = re.fullmatch(r"\s*([0-9.]+)\s*p\s*", str(text))
    if not match:
        raise SpecError(path, name, f"{text!r} is not a load in pF such as '5p'")
    return float(match[1])


def read_limits(limits_path, owner):
    """Binding rows and loads of the specification."""
    data = read_toml(limits_path, owner, "limits")
    rows = {entry.get("name"): entry for entry in data.get("spec", []) if not entry.get("stretch")}
    for name in BINDING:
        if name not in rows:
            raise SpecError(limits_path, f"spec.{name}", "the specification has no such binding row")
    found = {}
    for name in BINDING:
        row = rows[name]
        if "min" not in row and "max" not in row:
            raise SpecError(limits_path, f"spec.{name}", "has no limit")
        found[name] = float(row.get("min", row.get("max")))
    loads = rows["phase_margin"].get("at", {}).get("cload")
    if not isinstance(loads, list) or not loads:
        raise SpecError(limits_path, "spec.phase_margin.at.cload", "must list the loads")
    loads_pf = tuple(picofarads(load, limits_path, "spec.phase_margin.at.cload") for load in loads)
    gbw_load = picofarads(rows["gbw"].get("at", {}).get("cload"), limits_path, "spec.gbw.at.cload")
    gain_load = picofarads(rows["dc_gain"].get("at", {}).get("cload"), limits_path, "spec.dc_gain.at.cload")
    area = next((entry for entry in data.get("spec", []) if entry.get("figure", "").endswith(".area_um2")), None)
    if area is None or "max" not in area:
        raise SpecError(limits_path, "spec.area", "the specification has no area row with a max")
    found["area"] = float(area["max"])
    return found, loads_pf, gbw_load, gain_load


def read_corners(paths, owner):
    corners = []
    for path, field_name in paths:
        data = read_toml(path, owner, field_name)
        for index, entry in enumerate(data.get("corner", [])):
            prefix = f"corner[{index}]."
            name = entry.get("name")
            if not isinstance(name, str):
                raise SpecError(path, prefix + "name", "missing")
            if entry.get("process") not in ("tt", "ss", "ff", "sf", "fs"):
                raise SpecError(path, prefix + "process", f"{entry.get('process')!r} is not tt, ss, ff, sf or fs")
            cap = entry.get("cap", "typical")
            if cap not in CAP_SCALE:
                raise SpecError(path, prefix + "cap", f"{cap!r} is not typical, bcs or wcs")
            vicm = number(entry.get("params", {}), "vicm", path, prefix + "params.")
            if any(corner.name == name for corner in corners):
                continue
            corners.append(Corner(name, entry["process"], float(number(entry, "vdd", path, prefix)),
                                  float(number(entry, "temp", path, prefix)), cap, float(vicm)))
    if not corners:
        raise SpecError(paths[0][0], "corner", "no corner is given")
    return corners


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


def load_spec(path):
    path = Path(path)
    data = read_toml(path, path, "")
    for key, expected in (("cell", CELL), ("kit", KIT)):
        if data.get(key) != expected:
            raise SpecError(path, key, f"{data.get(key)!r} must be {expected!r}")
    for key in ("limits", "config", "tables", "output"):
        if not isinstance(data.get(key), str):
            raise SpecError(path, key, "missing or not a path")
    limits_path, config_path = Path(data["limits"]), Path(data["config"])
    limits, loads, gbw_load, gain_load = read_limits(limits_path, path)
    corners = read_corners([(limits_path, "limits"), (config_path, "config")], path)

    guard = {key: float(number(data.get("guard"), key, path, "guard.", 0, high))
             for key, high in (("gain_db", 20), ("gbw_fraction", 1), ("pm_deg", 30), ("current_fraction", 1))}
    design, layout, search = (data.get(key) for key in ("design", "layout", "search"))
    if not isinstance(layout, dict) or not isinstance(layout.get("script"), str):
        raise SpecError(path, "layout.script", "missing or not a path")
    rules = read_layout_rules(layout["script"])
    start = None
    if "start" in data:
        start = np.array([float(number(data["start"], name, path, "start.", low, high, integer=name.endswith("_fingers")))
                          for name, low, high in VARIABLES])
        unknown = sorted(set(data["start"]) - set(NAMES))
        if unknown:
            raise SpecError(path, f"start.{unknown[0]}", "is not a variable of the search")
    return Spec(
        start=start,
        path=path, tables=Path(data["tables"]), output=Path(data["output"]),
        ibias_ua=float(number(data.get("bias"), "ibias_ua", path, "bias.", 1, 100)),
        guard=guard,
        saturation_margin_v=float(number(design, "saturation_margin_v", path, "design.", 0, 1)),
        mismatch_sigma=float(number(design, "mismatch_sigma", path, "design.", 0, 10)),
        cap_bottom_fraction=float(number(design, "cap_bottom_fraction", path, "design.", 0, 0.1)),
        wire_ff={node: float(number(design, f"wire_{node}_ff", path, "design.", 0, 10000)) for node in ("n1", "n3", "out")},
        max_finger_um=float(number(layout, "max_finger_um", path, "layout.", 1, 50)),
        min_pair_fingers=int(number(layout, "min_pair_fingers", path, "layout.", 1, 100, integer=True)),
        seed=int(number(search, "seed", path, "search.", 0, 2**32 - 1, integer=True)),
        generations=int(number(search, "generations", path, "search.", 1, 10000, integer=True)),
        population=int(number(search, "population", path, "search.", 2, 100, integer=True)),
        polish_iterations=int(number(search, "polish_iterations", path, "search.", 0, 10000, integer=True)),
        limits=limits, gbw_load_pf=gbw_load, gain_load_pf=gain_load, loads_pf=loads, corners=corners,
        bus_edge_um=rules["bus_edge"], bus_pitch_um=rules["bus_pitch"], column_um=rules["column_max"],
        band_um=rules["band_max"], sources={"limits": limits_path, "config": config_path},
    )


# Variables of the search, with their bounds; the last two are whole finger counts
VARIABLES = (
    ("pair_l", 0.4, 2.0), ("pair_w", 40.0, 800.0),
    ("load1_l", 0.45, 10.0), ("load1a_w", 2.0, 80.0), ("load1_ratio", 0.3, 0.98),
    ("driver_l", 0.4, 4.0), ("driver_w", 4.0, 120.0),
    ("cascode_l", 0.4, 2.0), ("cascode_w", 4.0, 160.0),
    ("load2_l", 0.45, 16.0), ("load2a_w", 4.0, 80.0), ("load2_ratio", 0.97, 1.0),
    ("mirror_l", 0.45, 4.0), ("mirror_finger", 2.0, 10.0),
    ("casdiode_l", 0.45, 4.0), ("casdiode_w", 2.0, 80.0),
    ("cc_side", 8.0, 30.0),
    ("tail1_fingers", 8, 36), ("tail2_fingers", 2, 16),
)
NAMES = tuple(name for name, _, _ in VARIABLES)
INTEGER = np.array([name.endswith("_fingers") for name in NAMES])


def snap(value):
    return np.round(np.asarray(value, dtype=float) / GRID_UM) * GRID_UM


def bus_needs(spec):
    """Least finger width of each row, from the source and drain buses it must hold."""
    needs = {}
    for row, groups in ROWS.items():
        nets = set()
        for group in groups:
            model, devices = PCF_OTA_GROUPS[group]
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
        return {group: (self.w[group], self.l[group], self.finger[group]) for group in PCF_OTA_GROUPS}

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
    grid = (lambda v: np.asarray(v, dtype=float)) if smooth else snap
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
    for group in PCF_OTA_GROUPS:
        w[group] = finger[group] * fingers[group]
        l[group] = np.maximum(l[group], MIN_LENGTH_UM[PCF_OTA_GROUPS[group][0]])
    currents = {"tail1_ua": counts["tail1"] * spec.ibias_ua, "tail2_ua": counts["tail2"] * spec.ibias_ua,
                "casbias_ua": counts["casbias"] * spec.ibias_ua}

    # Room for the buses, and no finger wider than a row
    slack = np.min(np.stack([np.minimum(finger[g] - need[g], widest - finger[g]) for g in PCF_OTA_GROUPS]), axis=0)

    # Gate area of every device and dummy, and both capacitors
    area = sum(w[g] * l[g] * len(PCF_OTA_GROUPS[g][1]) for g in PCF_OTA_GROUPS)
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
        width = sum((fingers[g] * (l[g] + 0.78) + units[g] * 1.6) * len(PCF_OTA_GROUPS[g][1]) for g in groups)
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


# Figures of every candidate at every corner

@dataclass
class Evaluation:
    """Area, the slack of every constraint (met at zero or above) and the predicted figures."""

    area_um2: np.ndarray
    slack: np.ndarray
    labels: list
    figures: dict
    design: Design


def capacitor(spec, corner, side):
    """Cc of a square cap_cmim of side um at the corner's capacitor case, in F."""
    return CAP_SCALE[corner.cap] * (CAP_AREA_F_PER_UM2 * side ** 2 + 40e-18 * 4 * side)


def evaluate(x, spec, table_set, smooth=False):
    """Evaluate candidates (rows of x) at every corner of the specification."""
    design = decode(x, spec, smooth)
    count = len(design.area_um2)
    guard = spec.guard
    limit = spec.limits
    slack, labels, figures = [], [], {}

    def hold(name, corner, values, load=None):
        slack.append(np.asarray(values, dtype=float) * np.ones(count))
        labels.append((name, corner, load))

    hold("layout", "", design.layout_slack)
    hold("area", "", 1 - design.outline_um2 / (limit["area"] * (1 - AREA_MARGIN)))
    mismatch = bias.mismatch_parameters()
    points = {}
    for corner in spec.corners:
        key = (corner.table, corner.vdd, corner.vicm)
        if key not in points:
            points[key] = bias.operating_point(table_set, corner.name, design.sizes(), spec.ibias_ua * 1e-6,
                                               corner.vdd, corner.vicm)
        point = points[key]
        values = bias.small_signal(point)
        cc = capacitor(spec, corner, design.cc_side)

        # Add the wiring of each node, which the layout draws beside the devices
        values["c1"] = values["c1"] + spec.wire_ff["n1"] * 1e-15
        values["c3"] = values["c3"] + spec.wire_ff["n3"] * 1e-15
        c2 = values["c2"] + spec.cap_bottom_fraction * cc + spec.wire_ff["out"] * 1e-15
        r1 = pcf.r1(values["gds1"], values["gds3a"], values["gds3b"], values["gm3a"], values["gm3b"])
        r2 = pcf.r2(values["gds5"], values["gm7"], values["gmb7"], values["gds7"], values["gds9a"], values["gds9b"],
                    values["gm9a"], values["gm9b"])
        pole = (values["gm7"] + values["gmb7"]) / values["c3"]
        # Rounding both halves of a load pair to the grid moves 1/R1 or 1/R2 by up to half a
        # step of each. Off the grid, the gain is held that far towards the lower resistance and the
        # mismatch limit that far towards the higher, so that the window between them holds a grid point.
        share = GRID_UM / 2 if smooth else 0.0
        step = {"r1": share * (values["gm3a"] / design.finger["load1a"] + values["gm3b"] / design.finger["load1b"]),
                "r2": share * (values["gm9a"] / design.finger["load2a"] + values["gm9b"] / design.finger["load2b"])}
        gain = values["gm1"] / (1 / r1 + step["r1"]) * values["gm5"] / (1 / r2 + step["r2"])
        gain_db = np.sign(gain) * 20 * np.log10(np.abs(gain))
        record = {"gain_db": gain_db, "supply_ua": point.currents["supply"] * 1e6, "r1": r1, "r2": r2,
                  "gm5r1": values["gm5"] * r1, "cc": cc}

        # Binding rows, each less its guard band
        hold("dc_gain", corner.name, (gain_db - limit["dc_gain"] - guard["gain_db"]) / guard["gain_db"])
        for load in spec.loads_pf:
            numerator, denominator = pcf.polynomials_many(values["gm1"], r1, values["c1"], values["gm5"], r2, c2, cc,
                                                          load * 1e-12, pole, values["input_delay"], values["driver_delay"])
            gbw_hz, margin = pcf.loop_figures_many(numerator, denominator)
            record[f"gbw_mhz_{load:g}p"] = gbw_hz / 1e6
            record[f"pm_deg_{load:g}p"] = margin
            hold("phase_margin", corner.name, (margin - limit["phase_margin"] - guard["pm_deg"]) / guard["pm_deg"], load)
            if load == spec.gbw_load_pf:
                target = limit["gbw"] * (1 + guard["gbw_fraction"])
                hold("gbw", corner.name, gbw_hz / 1e6 / target - 1, load)
        supply = limit["supply_current"] * (1 - guard["current_fraction"])
        hold("supply_current", corner.name, 1 - record["supply_ua"] / supply)

        # Every device saturated with margin, and every bias inside the tables
        for group in PCF_OTA_GROUPS:
            hold(f"saturation:{group}", corner.name, (point.margin(group) - spec.saturation_margin_v) / spec.saturation_margin_v)
        hold("tables", corner.name, np.where(point.off_grid, -1.0, 1.0))

        # 1/R1 and 1/R2 positive under the mismatch of each load pair, and bound (24) at the
        # smallest load with the largest R1 that this mismatch gives
        shifted = {}
        for stage, first, second, conductance in (("r1", "load1a", "load1b", 1 / r1), ("r2", "load2a", "load2b", 1 / r2)):
            spread = np.hypot(*(bias.gm_sigma(table_set, corner.name, PCF_OTA_GROUPS[g][0], design.w[g], design.l[g],
                                              point.devices[g]["vgs"], point.devices[g]["vds"], point.devices[g]["vsb"],
                                              mismatch, design.finger[g]) for g in (first, second)))
            shifted[stage] = conductance - spec.mismatch_sigma * spread - step[stage]
            hold(f"mismatch:{stage}", corner.name, shifted[stage] / np.abs(conductance))
        worst_r1 = 1 / np.maximum(shifted["r1"], 1e-12)
        smallest = min(spec.loads_pf) * 1e-12
        bound = pcf.stability_slack(c2, np.full(count, smallest), cc, values["gm5"], worst_r1)
        hold("bound_24", corner.name, bound / ((c2 + smallest) / cc))
        record["bound_24"] = bound
        figures[corner.name] = record

    return Evaluation(design.area_um2, np.stack(slack, axis=-1), labels, figures, design)


# Search

class NoSizing(RuntimeError):
    """No candidate met every constraint; the message names the rows and corners that bind."""


def penalised(evaluation, area_scale):
    """Area in units of area_scale, plus a large weight on every constraint that is missed."""
    missed = np.sum(np.minimum(evaluation.slack, 0.0) ** 2 + np.minimum(evaluation.slack, 0.0) * -1.0, axis=-1)
    return evaluation.area_um2 / area_scale + 100.0 * missed


def binding(evaluation, index, count=8):
    """The constraints of one candidate with the least slack, as text lines."""
    order = np.argsort(evaluation.slack[index])[:count]
    lines = []
    for column in order:
        name, corner, load = evaluation.labels[column]
        where = f" at {corner}" if corner else ""
        where += f" with {load:g} pF" if load else ""
        lines.append(f"{name}{where}: slack {evaluation.slack[index, column]:+.3f}")
    return lines


def first_population(spec):
    """The start and candidates spread around it, because a population drawn over the whole box
    is almost all infeasible and the search then spends its generations finding the feasible region."""
    rng = np.random.default_rng(spec.seed)
    low = np.array([b for _, b, _ in VARIABLES], dtype=float)
    high = np.array([b for _, _, b in VARIABLES], dtype=float)
    count = spec.population * len(VARIABLES)
    spread = np.where([name.endswith("_ratio") for name in NAMES], 0.0, 0.5)
    population = spec.start * np.exp(rng.uniform(-1, 1, (count, len(VARIABLES))) * spread)

    # Ratios of load widths move by a share of their own room to one
    for index, name in enumerate(NAMES):
        if name.endswith("_ratio"):
            room = 1 - spec.start[index]
            population[:, index] = spec.start[index] + rng.uniform(-0.5, 0.5, count) * room
    population[0] = spec.start
    population[:, INTEGER] = np.round(population[:, INTEGER])
    return np.clip(population, low, high)


def report_line(line):
    print(line, flush=True)


def size(spec, table_set, report=report_line):
    """Search with differential evolution, polish with SLSQP, and return the best feasible candidate."""
    bounds = [(low, high) for _, low, high in VARIABLES]
    area_scale = 1000.0
    started = time.monotonic()
    count = {"evaluations": 0}

    def objective(population):
        evaluation = evaluate(population.T, spec, table_set)
        count["evaluations"] += population.shape[1]
        return penalised(evaluation, area_scale)

    def generation(intermediate_result):
        evaluation = evaluate(intermediate_result.x[None, :], spec, table_set)
        missed = int(np.sum(evaluation.slack[0] < 0))
        report(f"size: generation {generation.count} of {spec.generations}, area {evaluation.area_um2[0]:.0f} um2, "
               f"{missed} constraints missed, {time.monotonic() - started:.0f} s")
        generation.count += 1

    generation.count = 1
    report(f"size: differential evolution over {len(VARIABLES)} variables, population {spec.population * len(VARIABLES)}, "
           f"{spec.generations} generations, seed {spec.seed}")
    result = scipy_optimize.differential_evolution(
        objective, bounds, seed=spec.seed, maxiter=spec.generations, popsize=spec.population, tol=0, atol=0,
        polish=False, vectorized=True, updating="deferred", integrality=INTEGER, callback=generation,
        init=first_population(spec) if spec.start is not None else "sobol")
    best = result.x
    searched = evaluate(best[None, :], spec, table_set)
    report(f"size: search ended at {searched.area_um2[0]:.0f} um2 with {int(np.sum(searched.slack[0] < 0))} constraints missed")

    # Polish in rounds, each in a box around the last sizing that held on the grid
    rounds = POLISH_ROUNDS if spec.polish_iterations else 0
    area = searched.area_um2[0] if np.all(searched.slack[0] >= 0) else np.inf
    for number in range(1, rounds + 1):
        report(f"size: SLSQP polish, round {number} of {rounds}, at most {spec.polish_iterations // rounds} iterations")
        polished = polish(best, spec, table_set, area_scale, report, spec.polish_iterations // rounds)
        repaired = repair(polished, spec, table_set, report) if polished is not None else None
        if repaired is None:
            break
        repaired_area = evaluate(repaired[None, :], spec, table_set).area_um2[0]
        if repaired_area >= area:
            report("size: the round gained no area, so polishing stops")
            break
        best, area = repaired, repaired_area
    evaluation = evaluate(best[None, :], spec, table_set)
    if np.all(evaluation.slack[0] >= 0):
        report(f"size: {evaluation.area_um2[0]:.0f} um2 of gate and capacitor area meets every constraint, "
               f"{count['evaluations']} candidates in {time.monotonic() - started:.0f} s")
        return best, evaluation
    raise NoSizing("no sizing meets every row at every corner; the closest binds at\n  "
                   + "\n  ".join(binding(evaluation, 0)))


def repair(candidate, spec, table_set, report, reach=4):
    """Fit the polished sizing to the drawing grid.

    The narrow halves of the load pairs set R1 and R2 through a small width difference, so a
    single grid step of their fingers moves the gain. Every combination of up to reach steps of
    both is tried, and the feasible one with the most slack is kept; None where none is feasible.
    """
    design = decode(candidate[None, :], spec)
    offsets = np.arange(-reach, reach + 1)
    first, second = np.meshgrid(offsets, offsets, indexing="ij")
    trials = np.repeat(candidate[None, :], first.size, axis=0)
    for column, group, steps in (("load1_ratio", "load1a", first.ravel()), ("load2_ratio", "load2a", second.ravel())):
        index = NAMES.index(column)
        trials[:, index] = candidate[index] + steps * GRID_UM / design.finger[group][0]
    evaluation = evaluate(trials, spec, table_set)
    least = np.min(evaluation.slack, axis=-1)
    if not np.any(least >= 0):
        report(f"size: no grid step of the load halves within {reach} makes the polished sizing feasible")
        return None
    chosen = int(np.argmax(least))
    report(f"size: polished sizing drawn on the grid with the load halves moved by {first.ravel()[chosen]:+d} and "
           f"{second.ravel()[chosen]:+d} steps, {evaluation.area_um2[chosen]:.0f} um2")
    return trials[chosen]


def polish(start, spec, table_set, area_scale, report, iterations, reach=0.25):
    """SLSQP on the continuous variables in a box around start, the finger counts held.

    The box keeps each width, length and side within a factor 1 + reach of start, and each ratio
    within reach of its room to one, because far from start the finite-difference gradients of the
    tables lead SLSQP out of the feasible region. Returns None where SLSQP fails.
    """
    free = ~INTEGER
    low = np.array([b for _, b, _ in VARIABLES], dtype=float)
    high = np.array([b for _, _, b in VARIABLES], dtype=float)
    ratio = np.array([name.endswith("_ratio") for name in NAMES])
    room = np.where(ratio, reach * (1 - start), start * reach)
    low = np.maximum(low, np.where(ratio, start - room, start / (1 + reach)))
    high = np.minimum(high, np.where(ratio, start + room, start * (1 + reach)))
    span = np.where(high > low, high - low, 1.0)
    step = 1e-3

    def full(z):
        x = start.copy()
        x[free] = low[free] + z * span[free]
        return x

    cache = {}

    def both(z):
        key = z.tobytes()
        if key not in cache:
            # Evaluate the point and one step along each variable together, for the gradients
            points = np.repeat(z[None, :], len(z) + 1, axis=0)
            points[1:] += np.diag(np.where(z + step <= 1, step, -step))
            evaluation = evaluate(np.stack([full(p) for p in points]), spec, table_set, smooth=True)
            deltas = points[1:] - z
            area = evaluation.area_um2 / area_scale
            slack = evaluation.slack
            cache.clear()
            cache[key] = (area[0], (area[1:] - area[0]) / deltas.diagonal(), slack[0],
                          ((slack[1:] - slack[0]) / deltas.diagonal()[:, None]).T)
        return cache[key]

    # The table constraint only says in or out, so it has no gradient to follow
    labels = evaluate(start[None, :], spec, table_set, smooth=True).labels
    smooth_columns = np.array([name != "tables" for name, _, _ in labels])

    z0 = (start[free] - low[free]) / span[free]
    try:
        result = scipy_optimize.minimize(
            lambda z: both(z)[0], z0, jac=lambda z: both(z)[1], method="SLSQP", bounds=[(0.0, 1.0)] * len(z0),
            constraints=[{"type": "ineq", "fun": lambda z: both(z)[2][smooth_columns] - POLISH_MARGIN,
                          "jac": lambda z: both(z)[3][smooth_columns]}],
            options={"maxiter": iterations, "ftol": 1e-6})
    except (ValueError, tables.TableError, pcf.PcfError) as error:
        report(f"size: SLSQP stopped ({error})")
        return None
    report(f"size: SLSQP {result.message.lower()} after {result.nit} iterations")
    return full(np.clip(result.x, 0.0, 1.0))


# Output

def number_text(value, digits=4):
    """A value with at most digits decimals and no trailing zeros, always with one decimal."""
    text = f"{float(value):.{digits}f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def sizing_text(spec, evaluation, command, schematic=None):
    """The sizing file of one candidate, with the predicted figure of every row at every corner.

    schematic, where given, is the evaluation of the same candidate without wiring, whose
    figures are written as well for comparison with a simulation of the schematic.
    """
    design = evaluation.design
    lines = [f"# Sizing of pcf_ota. Generated by `{command}` from the device tables;",
             "# do not edit. Widths are the total width of one device in um, and",
             "# fingers and units are counted per device.", "",
             f'cell = "{CELL}"', f'kit = "{KIT}"', f'source = "{command}"', "",
             "[bias]", f"ibias_ua = {number_text(spec.ibias_ua)}", "",
             "[currents]"]
    for key in ("tail1_ua", "tail2_ua", "casbias_ua"):
        lines.append(f"{key} = {number_text(design.currents_ua[key][0])}")
    side = number_text(design.cc_side[0], 3)
    lines += ["", "[capacitor]", f"w_um = {side}", f"l_um = {side}"]
    for group, (model, devices) in PCF_OTA_GROUPS.items():
        quoted = ", ".join(f'"{d}"' for d in devices)
        lines += ["", f"[group.{group}]", f'model = "{model}"', f"devices = [{quoted}]",
                  f"w_um = {number_text(design.w[group][0])}", f"l_um = {number_text(design.l[group][0], 3)}",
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


def without_wiring(spec):
    """A copy of the input with no wiring capacitance, for the predictions of the schematic."""
    return dataclasses.replace(spec, wire_ff={node: 0.0 for node in spec.wire_ff})
