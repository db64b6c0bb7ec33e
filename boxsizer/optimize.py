# Smallest-area sizing of a block

import itertools
import math
import re
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import optimize as scipy_optimize

from . import blocks, tables
from .sizing import KIT

# Widths and lengths go on a 10 nm grid, which lies on the kit's 5 nm drawing grid. Magic's
# device generators draw on 10 nm: the 6.965 um fingers of the hand sizing came out 6.97 um
# wide in the extracted netlist.
GRID_UM = 0.01
CAP_AREA_F_PER_UM2 = 1.5e-15
CAP_SCALE = {None: 1.0, "typical": 1.0, "bcs": 0.9, "wcs": 1.1}

# Slack that the polish keeps on every constraint, for the steps of drawing on the grid, and
# the rounds it takes
POLISH_MARGIN = 0.05
POLISH_ROUNDS = 8


class SpecError(ValueError):
    """An input of `boxsizer size` that can't be used, with the file and field named."""

    def __init__(self, path, field_name, message):
        self.path, self.field = str(path), field_name
        super().__init__(f"{path}: {field_name}: {message}" if field_name else f"{path}: {message}")


class Variable(NamedTuple):
    """A variable of the search: a size (moved by a factor), a ratio (moved within its room to one) or a count."""

    name: str
    low: float
    high: float
    kind: str = "size"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    params: dict = field(default_factory=dict, hash=False, compare=False)
    source: str = field(default="", compare=False)

    @property
    def table(self):
        return tables.Corner(self.name, self.process, self.temp).key


@dataclass(frozen=True)
class Row:
    """A binding row of the specification or of the signoff configuration."""

    name: str
    figure: str
    min: float = None
    max: float = None
    at: dict = field(default_factory=dict, hash=False, compare=False)


@dataclass
class Spec:
    """The tool's input: the block, its specification, guard bands and search settings.

    Attributes that the block reads from its own sections live in settings and are reached
    through the input as well, for example spec.ibias_ua.
    """

    path: Path
    block: object
    tables: Path
    output: Path
    corners: list
    rows: dict
    guard: dict
    seed: int
    generations: int
    population: int
    polish_iterations: int
    settings: object = None
    start: np.ndarray = None
    sources: dict = field(default_factory=dict)

    def __getattr__(self, name):
        settings = self.__dict__.get("settings")
        if settings is not None and not name.startswith("__") and hasattr(settings, name):
            return getattr(settings, name)
        raise AttributeError(f"the input has no {name}")

    @property
    def variables(self):
        return self.block.VARIABLES

    @property
    def names(self):
        return tuple(variable.name for variable in self.block.VARIABLES)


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


def unique(paths):
    """The (path, field) pairs with each file once, as the specification and configuration may be one file."""
    return list({Path(path): (path, field_name) for path, field_name in reversed(paths)}.values())[::-1]


def read_rows(paths, owner):
    """Binding rows of the specification and of the configuration, by name.

    A row that both files give is refused, because the configuration must never replace a
    locked limit.
    """
    rows, given = {}, {}
    for path, field_name in unique(paths):
        data = read_toml(path, owner, field_name)
        for index, entry in enumerate(data.get("spec", [])):
            if not isinstance(entry, dict):
                raise SpecError(path, f"spec[{index}]", "is not a table")
            if entry.get("name") in given:
                raise SpecError(path, f"spec.{entry['name']}", f"is given again, after {given[entry['name']]}")
            if isinstance(entry.get("name"), str):
                given[entry["name"]] = path
            if entry.get("stretch"):
                continue
            name = entry.get("name")
            if not isinstance(name, str) or not isinstance(entry.get("figure"), str):
                raise SpecError(path, f"spec[{index}]", "has no name or figure")
            bounds = {}
            for side in ("min", "max"):
                if side in entry:
                    bounds[side] = float(number(entry, side, path, f"spec.{name}."))
            at = entry.get("at", {})
            if not isinstance(at, dict):
                raise SpecError(path, f"spec.{name}.at", "is not a table")
            rows[name] = Row(name, entry["figure"], bounds.get("min"), bounds.get("max"), at)
    return rows


def read_corners(paths, owner):
    corners = []
    for path, field_name in unique(paths):
        data = read_toml(path, owner, field_name)
        for index, entry in enumerate(data.get("corner", [])):
            prefix = f"corner[{index}]."
            if not isinstance(entry, dict):
                raise SpecError(path, f"corner[{index}]", "is not a table")
            name = entry.get("name")
            if not isinstance(name, str):
                raise SpecError(path, prefix + "name", "missing")
            if entry.get("process") not in ("tt", "ss", "ff", "sf", "fs"):
                raise SpecError(path, prefix + "process", f"{entry.get('process')!r} is not tt, ss, ff, sf or fs")
            cap = entry.get("cap", "typical")
            if cap not in CAP_SCALE:
                raise SpecError(path, prefix + "cap", f"{cap!r} is not typical, bcs or wcs")
            params = entry.get("params", {})
            if not isinstance(params, dict):
                raise SpecError(path, prefix + "params", "is not a table")
            values = {key: float(number(params, key, path, prefix + "params.")) for key in params}
            if any(corner.name == name for corner in corners):
                continue
            corners.append(Corner(name, entry["process"], float(number(entry, "vdd", path, prefix)),
                                  float(number(entry, "temp", path, prefix)), cap, values, f"{path}: corner[{index}]"))
    if not corners:
        raise SpecError(paths[0][0], "corner", "no corner is given")
    return corners


def area_limit(rows, path):
    """The largest bounding box that the specification allows, in um2."""
    row = next((row for row in rows.values() if row.figure.endswith(".area_um2")), None)
    if row is None or row.max is None:
        raise SpecError(path, "spec.area", "the specification has no area row with a max")
    return row.max


def load_spec(path):
    path = Path(path)
    data = read_toml(path, path, "")
    try:
        block = blocks.load(data.get("block"))
    except blocks.BlockError as error:
        raise SpecError(path, "block", str(error)) from None
    if data.get("kit") != KIT:
        raise SpecError(path, "kit", f"{data.get('kit')!r} must be {KIT!r}")
    for key in ("limits", "config", "tables", "output"):
        if not isinstance(data.get(key), str):
            raise SpecError(path, key, "missing or not a path")
    limits_path, config_path = Path(data["limits"]), Path(data["config"])
    sources = [(limits_path, "limits"), (config_path, "config")]
    rows = read_rows(sources, path)
    corners = read_corners(sources, path)

    # Guard bands that the block declares, each within its range
    guard_table = data.get("guard", {})
    if not isinstance(guard_table, dict):
        raise SpecError(path, "guard", "is not a table")
    guard = {key: float(number(guard_table, key, path, "guard.", low, high)) for key, (low, high) in block.GUARD.items()}
    unknown = sorted(set(guard_table) - set(block.GUARD))
    if unknown:
        raise SpecError(path, f"guard.{unknown[0]}", f"is not a guard band of {block.NAME}")

    search = data.get("search")
    names = [variable.name for variable in block.VARIABLES]
    start = None
    if "start" in data:
        if not isinstance(data["start"], dict):
            raise SpecError(path, "start", "is not a table")
        unknown = sorted(set(data["start"]) - set(names))
        if unknown:
            raise SpecError(path, f"start.{unknown[0]}", "is not a variable of the search")
        start = np.array([float(number(data["start"], variable.name, path, "start.", variable.low, variable.high,
                                       integer=variable.kind == "count")) for variable in block.VARIABLES])
    spec = Spec(
        path=path, block=block, tables=Path(data["tables"]), output=Path(data["output"]), corners=corners, rows=rows,
        guard=guard,
        seed=int(number(search, "seed", path, "search.", 0, 2**32 - 1, integer=True)),
        generations=int(number(search, "generations", path, "search.", 1, 10000, integer=True)),
        population=int(number(search, "population", path, "search.", 2, 100, integer=True)),
        polish_iterations=int(number(search, "polish_iterations", path, "search.", 0, 10000, integer=True)),
        start=start, sources={"limits": limits_path, "config": config_path},
    )
    spec.settings = block.read_settings(data, spec)
    return spec


# Capacitors and the drawing grid

def snap(value):
    return np.round(np.asarray(value, dtype=float) / GRID_UM) * GRID_UM


def capacitor(corner, side):
    """Capacitance of a square cap_cmim of side um at the corner's capacitor case, in F."""
    return CAP_SCALE[corner.cap] * (CAP_AREA_F_PER_UM2 * side ** 2 + 40e-18 * 4 * side)


# Figures of every candidate at every corner

@dataclass
class Evaluation:
    """Area, the slack of every constraint (met at zero or above) and the predicted figures."""

    area_um2: np.ndarray
    slack: np.ndarray
    labels: list
    figures: dict
    design: object

    def worst(self, index):
        """The constraint of one candidate with the least slack, as (name, corner, load, slack).

        Of equal slacks the first label in sorted order is taken, so that the order of the
        corners in the input does not change the answer.
        """
        least = np.min(self.slack[index])
        tied = [self.labels[column] for column in np.nonzero(self.slack[index] == least)[0]]
        name, corner, load = min(tied, key=lambda label: (label[0], label[1], -1.0 if label[2] is None else label[2]))
        return name, corner, load, float(least)


def evaluate(x, spec, table_set, smooth=False):
    """Evaluate candidates (rows of x) at every corner of the specification, the whole population at each."""
    block = spec.block
    design = block.decode(x, spec, smooth)
    count = len(design.area_um2)
    slack, labels, figures = [], [], {}
    for name, values in block.layout_constraints(design, spec):
        slack.append(np.asarray(values, dtype=float) * np.ones(count))
        labels.append((name, "", None))

    # One corner at a time, so that each corner's tables are looked up for the whole population
    shared = {}
    for corner in spec.corners:
        held, record = block.evaluate_corner(design, spec, table_set, corner, smooth, shared)
        for name, load, values in held:
            slack.append(np.asarray(values, dtype=float) * np.ones(count))
            labels.append((name, corner.name, load))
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


def bounds_of(spec):
    return (np.array([variable.low for variable in spec.variables], dtype=float),
            np.array([variable.high for variable in spec.variables], dtype=float))


def kinds_of(spec, kind):
    return np.array([variable.kind == kind for variable in spec.variables])


def first_population(spec):
    """The start and candidates spread around it, because a population drawn over the whole box
    is almost all infeasible and the search then spends its generations finding the feasible region."""
    rng = np.random.default_rng(spec.seed)
    low, high = bounds_of(spec)
    size = len(spec.variables)
    count = spec.population * size
    ratio, integer = kinds_of(spec, "ratio"), kinds_of(spec, "count")
    spread = np.where(ratio, 0.0, 0.5)
    population = spec.start * np.exp(rng.uniform(-1, 1, (count, size)) * spread)

    # Ratios move by a share of their own room to one
    for index in np.nonzero(ratio)[0]:
        room = 1 - spec.start[index]
        population[:, index] = spec.start[index] + rng.uniform(-0.5, 0.5, count) * room
    population[0] = spec.start
    population[:, integer] = np.round(population[:, integer])
    return np.clip(population, low, high)


def report_line(line):
    print(line, flush=True)


def size(spec, table_set, report=report_line):
    """Search with differential evolution, polish with SLSQP, and return the best feasible candidate."""
    low, high = bounds_of(spec)
    area_scale = 1000.0
    started = time.monotonic()
    count = {"evaluations": 0}
    best_seen = {"energy": np.inf, "area": np.nan, "missed": 0}

    # Keep the figures of the best candidate evaluated so far, which is the one that each
    # generation reports, so that the report costs no evaluation of its own
    def objective(population):
        evaluation = evaluate(population.T, spec, table_set)
        count["evaluations"] += population.shape[1]
        energy = penalised(evaluation, area_scale)
        index = int(np.argmin(energy))
        if energy[index] < best_seen["energy"]:
            best_seen.update(energy=energy[index], area=evaluation.area_um2[index],
                             missed=int(np.sum(evaluation.slack[index] < 0)))
        return energy

    def generation(intermediate_result):
        report(f"size: generation {generation.count} of {spec.generations}, area {best_seen['area']:.0f} um2, "
               f"{best_seen['missed']} constraints missed, {time.monotonic() - started:.0f} s")
        generation.count += 1

    generation.count = 1
    report(f"size: differential evolution of {spec.block.NAME} over {len(spec.variables)} variables, population "
           f"{spec.population * len(spec.variables)}, {spec.generations} generations, seed {spec.seed}")
    result = scipy_optimize.differential_evolution(
        objective, list(zip(low, high)), seed=spec.seed, maxiter=spec.generations, popsize=spec.population, tol=0,
        atol=0, polish=False, vectorized=True, updating="deferred", integrality=kinds_of(spec, "count"),
        callback=generation, init=first_population(spec) if spec.start is not None else "sobol")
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

    The block names the variables whose single grid steps move a figure far, such as the
    width of one half of a load pair. Every combination of up to reach steps of each is tried,
    and the feasible one with the most slack is kept; None where none is feasible.
    """
    design = spec.block.decode(candidate[None, :], spec)
    steps = spec.block.grid_steps(candidate, design, spec)
    offsets = list(itertools.product(range(-reach, reach + 1), repeat=len(steps)))
    trials = np.repeat(candidate[None, :], len(offsets), axis=0)
    for row, moves in enumerate(offsets):
        for (index, step), move in zip(steps, moves):
            trials[row, index] = candidate[index] + move * step
    evaluation = evaluate(trials, spec, table_set)
    least = np.min(evaluation.slack, axis=-1)
    if not np.any(least >= 0):
        report(f"size: no grid step within {reach} of {', '.join(spec.names[index] for index, _ in steps)} "
               "makes the polished sizing feasible")
        return None

    # Take the least area that holds, and of equal areas the one with the most slack
    area = np.where(least >= 0, np.round(evaluation.area_um2, 6), np.inf)
    chosen = int(np.lexsort((-least, area))[0])
    moved = ", ".join(f"{spec.names[index]} by {move:+d}" for (index, _), move in zip(steps, offsets[chosen]))
    report(f"size: polished sizing drawn on the grid with {moved} steps, {evaluation.area_um2[chosen]:.0f} um2")
    return trials[chosen]


def polish(start, spec, table_set, area_scale, report, iterations, reach=0.25):
    """SLSQP on the continuous variables in a box around start, the counts held.

    The box keeps each size within a factor 1 + reach of start, and each ratio within reach
    of its room to one, because far from start the finite-difference gradients of the
    tables lead SLSQP out of the feasible region. Each constraint keeps POLISH_MARGIN of slack,
    or the slack it has at start where that is less, so that SLSQP never has to buy margin
    with area first. Returns None where SLSQP fails.
    """
    low, high = bounds_of(spec)
    ratio = kinds_of(spec, "ratio")
    room = np.where(ratio, reach * (1 - start), start * reach)
    low = np.maximum(low, np.where(ratio, start - room, start / (1 + reach)))
    high = np.minimum(high, np.where(ratio, start + room, start * (1 + reach)))

    # A ratio that starts at one has an empty box, so it is held with the counts
    free = ~kinds_of(spec, "count") & (high > low)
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
    first = evaluate(start[None, :], spec, table_set, smooth=True)
    smooth_columns = np.array([name != "tables" for name, _, _ in first.labels])
    margin = np.clip(first.slack[0][smooth_columns], 0.0, POLISH_MARGIN)

    z0 = (start[free] - low[free]) / span[free]
    try:
        result = scipy_optimize.minimize(
            lambda z: both(z)[0], z0, jac=lambda z: both(z)[1], method="SLSQP", bounds=[(0.0, 1.0)] * len(z0),
            constraints=[{"type": "ineq", "fun": lambda z: both(z)[2][smooth_columns] - margin,
                          "jac": lambda z: both(z)[3][smooth_columns]}],
            options={"maxiter": iterations, "ftol": 1e-6})
    except (ValueError, tables.TableError) as error:
        report(f"size: SLSQP stopped ({error})")
        return None
    report(f"size: SLSQP {result.message.lower()} after {result.nit} iterations")
    return full(np.clip(result.x, 0.0, 1.0))


# Output

def number_text(value, digits=4):
    """A value with at most digits decimals and no trailing zeros, always with one decimal."""
    text = f"{float(value):.{digits}f}".rstrip("0")
    return text + "0" if text.endswith(".") else text
