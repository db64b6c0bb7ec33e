# Device tables

import math
import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice
from .sizing import KIT, MIN_LENGTH_UM

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")

# Operating-point parameters of the PSP instance, in the order of the table
QUANTITIES = ("id", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdg", "cdd", "cdb", "csb", "cjd", "cjs", "cgsol", "cgdol",
              "vth", "vdsat", "sid", "sfl")
PSP_NAMES = {"id": "ids", "vdsat": "vdss"}

# Voltages and thresholds are magnitudes, so a PMOS reads like an NMOS
MAGNITUDES = ("id", "gm", "gmb", "gds", "vth", "vdsat")

# Quantities that belong to the bias, not to the width
BIAS_QUANTITIES = ("vth", "vdsat")

# Quantities that grow exponentially below threshold, interpolated in their logarithm
LOG_QUANTITIES = ("id", "gm", "gmb", "gds", "sid", "sfl")
TINY = 1e-38

# Finger widths of the width correction, each swept at a few VSB beside the main table
OTHER_FINGERS_UM = (2.0, 2.5, 3.0, 4.0, 10.0)
FINGER_VSB = (0.0, 1.35, 2.7)
FINGER_QUANTITIES = ("id", "gm", "gds")

LENGTHS_UM = (0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.5, 8.0, 10.0, 12.5, 16.0)
FINGER_WIDTH_UM = 5.0
FINGERS = 2


@dataclass(frozen=True)
class Grid:
    """Sweep of one table set: lengths in um, VGS and VDS in V from start to stop by step, VSB values in V."""

    lengths_um: tuple = LENGTHS_UM
    vgs: tuple = (0.0, 3.6, 0.05)
    vds: tuple = (0.1, 3.6, 0.1)
    vsb: tuple = tuple(round(0.15 * step, 2) for step in range(19))
    finger_vsb: tuple = FINGER_VSB

    def lengths(self, device):
        return tuple(l for l in self.lengths_um if l >= MIN_LENGTH_UM[device] - 1e-9)

    @staticmethod
    def steps(start, stop, step):
        return np.round(np.arange(math.floor((stop - start) / step + 1e-6) + 1) * step + start, 6)


# A small grid for the slice of the unit tests
SLICE_GRID = Grid(lengths_um=(0.4, 0.45, 1.0, 10.0), vgs=(0.0, 3.6, 0.2), vds=(0.1, 3.4, 0.3), vsb=(0.0, 0.9, 1.8, 2.7),
                  finger_vsb=(0.0, 2.7))
SLICE_CORNERS = ("tt",)


RAW_WRAPPED = re.compile(r"^[iv]\((@.*)\)$")


class TableError(ValueError):
    """A table that can't be built, read or looked up, with the file or axis named."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float

    @property
    def key(self):
        """Name of the table file, shared by corners that differ only in supply or capacitors."""
        temperature = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{temperature}"


def read_corners(limits):
    """Corners of a specification (a limits file, or a configuration and the files it includes)."""
    limits = Path(limits)
    corners = []
    seen = set()

    def read(path):
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise TableError(f"{path}: no such file") from None
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(Path(include) if Path(include).exists() else path.parent.parent / include)
        for entry in data.get("corner", []):
            try:
                corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]))
            except (KeyError, TypeError, ValueError) as error:
                raise TableError(f"{path}: corner {entry.get('name', '?')}: no usable {error}") from None
            if corner.name not in seen:
                seen.add(corner.name)
                corners.append(corner)

    read(limits)
    if not corners:
        raise TableError(f"{limits}: names no corner")
    return corners


# Generation

def instance(device, index):
    prefix = "xn" if device == "sg13_hv_nmos" else "xp"
    return f"{prefix}{index}"


def sweep_deck(corner, grid):
    """One deck that sweeps every length of both devices at once, one DC sweep for each VSB."""
    lines = [f"* device tables at {corner.name}", f".lib cornerMOShv.lib mos_{corner.process}", f".temp {corner.temp:g}",
             "Vgs g 0 0", "Vds d 0 0", "Vsb sb 0 0",
             "* PMOS terminals mirror the NMOS ones, so one sweep serves both",
             "Eb b 0 sb 0 -1", "Egp gp 0 g 0 -1", "Edp dp 0 d 0 -1"]
    width = FINGER_WIDTH_UM * FINGERS
    saves = ["v(g)", "v(d)", "v(sb)"]
    for device in DEVICES:
        nodes = "d g 0 b" if device == "sg13_hv_nmos" else "dp gp 0 sb"
        for index, length in enumerate(grid.lengths(device)):
            name = instance(device, index)
            lines.append(f"{name.upper()} {nodes} {device} w={width:g}u l={length:g}u ng={FINGERS}")
            saves += [f"@n.{name}.n{device}[{PSP_NAMES.get(q, q)}]" for q in QUANTITIES]
    lines.append(".save " + " ".join(saves))

    # Sweep VGS inside VDS, and write one raw file for each VSB
    vgs, vds = grid.vgs, grid.vds
    lines += [".control", "set filetype=binary"]
    for index, vsb in enumerate(grid.vsb):
        lines += [f"alter Vsb dc = {vsb:g}",
                  f"dc Vgs {vgs[0]:g} {vgs[1]:g} {vgs[2]:g} Vds {vds[0]:g} {vds[1]:g} {vds[2]:g}",
                  f"write sweep{index}.raw", f"echo progress: sweep {index + 1} of {len(grid.vsb)} done at VSB {vsb:g} V"]

    # Sweep again with every finger narrower or wider, for the width correction
    for width in OTHER_FINGERS_UM:
        for device in DEVICES:
            for index, _ in enumerate(grid.lengths(device)):
                lines.append(f"alter @n.{instance(device, index)}.n{device}[w] = {width * FINGERS * 1e-6:g}")
        for index, vsb in enumerate(grid.finger_vsb):
            lines += [f"alter Vsb dc = {vsb:g}",
                      f"dc Vgs {vgs[0]:g} {vgs[1]:g} {vgs[2]:g} Vds {vds[0]:g} {vds[1]:g} {vds[2]:g}",
                      f"write finger{width:g}_{index}.raw",
                      f"echo progress: fingers of {width:g} um, sweep {index + 1} of {len(grid.finger_vsb)} done at VSB {vsb:g} V"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise TableError(f"{path}: ngspice wrote no raw file") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    for number, line in enumerate(header):
        if line.startswith("Flags:") and "real" not in line:
            raise TableError(f"{path}: holds complex data ('{line.strip()}')")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [entry.split()[1].lower() for entry in header[number + 1:number + 1 + (count or 0)]]
            # ngspice wraps a saved device parameter in i() or v() by its unit
            names = [RAW_WRAPPED.sub(r"\1", name) for name in names]
    if not count or not points or len(names) != count:
        raise TableError(f"{path}: header gives no variables or points")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise TableError(f"{path}: holds {values.size} values where the header gives {count} x {points}")
    values = values.reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def saved(raw, device, index, quantity, shape, where):
    """One operating-point parameter of one instance from a raw file, on the (VDS, VGS) grid."""
    key = f"@n.{instance(device, index)}.n{device}[{PSP_NAMES.get(quantity, quantity)}]"
    if key not in raw:
        raise TableError(f"{where}: ngspice saved no {key}")
    values = raw[key].reshape(shape)
    return np.abs(values) if quantity in MAGNITUDES else values


def check_sweep(raw, vgs, vds, vsb, where):
    for name, expected in (("v(g)", np.tile(vgs, len(vds))), ("v(d)", np.repeat(vds, len(vgs))), ("v(sb)", np.full(vgs.size * vds.size, vsb))):
        if name not in raw or raw[name].size != expected.size or not np.allclose(raw[name], expected, atol=1e-6):
            raise TableError(f"{where} does not follow the grid in {name}")


def build_corner(corner, grid, folder, about):
    """Run one corner's sweep in one ngspice process and write its table file; return (seconds, peak MB)."""
    run_folder = Path(folder, f"run_{corner.key}")
    shutil.rmtree(run_folder, ignore_errors=True)
    deck = f"tables_{corner.key}.sp"
    print(f"tables: {corner.key} started", flush=True)
    done = ngspice.batch(sweep_deck(corner, grid), deck, run_folder, timeout=1800,
                         progress=lambda line: print(f"tables: {corner.key}: {line.removeprefix(ngspice.PROGRESS).strip()}", flush=True))

    vgs, vds = Grid.steps(*grid.vgs), Grid.steps(*grid.vds)
    arrays = {"about": np.array(about), "process": np.array(corner.process), "temp": np.array(corner.temp),
              "finger_width_um": np.array(FINGER_WIDTH_UM), "fingers": np.array(FINGERS),
              "vgs": vgs, "vds": vds, "vsb": np.array(grid.vsb, dtype=float),
              "other_fingers_um": np.array(OTHER_FINGERS_UM), "finger_vsb": np.array(grid.finger_vsb, dtype=float)}
    for device in DEVICES:
        for quantity in FINGER_QUANTITIES:
            arrays[f"{device}/fingers/{quantity}"] = np.empty(
                (len(OTHER_FINGERS_UM), len(grid.lengths(device)), len(grid.finger_vsb), len(vds), len(vgs)), dtype=np.float32)
    for device in DEVICES:
        arrays[f"{device}/l_um"] = np.array(grid.lengths(device))
        for quantity in QUANTITIES:
            arrays[f"{device}/{quantity}"] = np.empty((len(grid.lengths(device)), len(grid.vsb), len(vds), len(vgs)), dtype=np.float32)

    # Fold each raw file into (length, vsb, vds, vgs) after checking that its sweep is the grid's
    for sweep, vsb in enumerate(grid.vsb):
        raw = read_raw(run_folder / f"sweep{sweep}.raw")
        shape = (len(vds), len(vgs))
        check_sweep(raw, vgs, vds, vsb, f"{deck}: sweep {sweep}")
        for device in DEVICES:
            for index in range(len(grid.lengths(device))):
                for quantity in QUANTITIES:
                    arrays[f"{device}/{quantity}"][index, sweep] = saved(raw, device, index, quantity, shape, deck)
        (run_folder / f"sweep{sweep}.raw").unlink()

    # The same for the other finger widths, at their own VSB
    for which, width in enumerate(OTHER_FINGERS_UM):
        for sweep, vsb in enumerate(grid.finger_vsb):
            path = run_folder / f"finger{width:g}_{sweep}.raw"
            raw = read_raw(path)
            check_sweep(raw, vgs, vds, vsb, f"{deck}: fingers of {width:g} um, sweep {sweep}")
            for device in DEVICES:
                for index in range(len(grid.lengths(device))):
                    for quantity in FINGER_QUANTITIES:
                        arrays[f"{device}/fingers/{quantity}"][which, index, sweep] = saved(
                            raw, device, index, quantity, (len(vds), len(vgs)), f"{deck} with fingers of {width:g} um")
            path.unlink()

    for key, values in arrays.items():
        if values.dtype.kind == "f" and not np.all(np.isfinite(values)):
            raise TableError(f"{deck}: {key} holds values that are not finite")
    np.savez(Path(folder, f"{corner.key}.npz"), **arrays)
    shutil.rmtree(run_folder)
    print(f"tables: {corner.key} done in {done.seconds:.1f} s, ngspice peak {done.peak_mb:.0f} MB", flush=True)
    return done.seconds, done.peak_mb


def build(corners, folder, grid=Grid(), command="boxsizer tables", workers=None):
    """Build one table file for each process and temperature of the corners, and the index that maps them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    about = f"Generated by `{command}`; do not edit."
    unique = list({corner.key: corner for corner in corners}.values())
    count = min(workers or ngspice.cores(), ngspice.cores(), len(unique))
    print(f"tables: {len(unique)} table sets for {len(corners)} corners, {count} at once", flush=True)
    with ThreadPoolExecutor(max_workers=count) as pool:
        measured = dict(zip((c.key for c in unique), pool.map(lambda c: build_corner(c, grid, folder, about), unique)))

    lines = [f"# {about}", ""]
    for corner in corners:
        lines += [f"[corner.{corner.name}]", f'file = "{corner.key}.npz"', f'process = "{corner.process}"',
                  f"temp = {corner.temp:g}", ""]
    Path(folder, "index.toml").write_text("\n".join(lines))
    return measured


# Lookup

def stencil(axis, value, name, points=4):
    """Indices and Lagrange weights of the nodes around value on axis; outside the axis is an error."""
    low, high = float(axis[0]), float(axis[-1])
    tolerance = 1e-9 * max(1.0, abs(high))
    if not math.isfinite(value) or value < low - tolerance or value > high + tolerance:
        raise TableError(f"{name} = {value:g} lies outside the table's range {low:g} to {high:g}")
    size = min(points, len(axis))
    position = int(np.searchsorted(axis, value, side="right")) - 1
    start = min(max(position - (size // 2 - 1), 0), len(axis) - size)
    nodes = np.asarray(axis[start:start + size], dtype=float)
    weights = np.ones(size)
    for i in range(size):
        for j in range(size):
            if i != j:
                weights[i] *= (value - nodes[j]) / (nodes[i] - nodes[j])
    return slice(start, start + size), weights


@dataclass
class Point:
    """One device at one bias, with its quantities per um of width (and vth, vdsat as they are)."""

    device: str
    corner: str
    l_um: float
    vgs: float
    vds: float
    vsb: float
    values: dict = field(repr=False)

    def __getitem__(self, quantity):
        return self.values[quantity]

    @property
    def gm_id(self):
        return self.values["gm"] / self.values["id"]

    def per_current(self, quantity):
        """A quantity over the drain current, for example gds per A."""
        return self.values[quantity] / self.values["id"]

    def width_um(self, current):
        """Total width in um that carries current (A) at this bias."""
        return current / self.values["id"]

    def scaled(self, w_um):
        """Every quantity of a device of total width w_um."""
        return {q: v if q in BIAS_QUANTITIES else v * w_um for q, v in self.values.items()}


class Tables:
    """Table sets of every corner, read from a folder that `boxsizer tables` wrote."""

    def __init__(self, folder):
        self.folder = Path(folder)
        index = self.folder / "index.toml"
        try:
            self.index = tomllib.loads(index.read_text()).get("corner", {})
        except FileNotFoundError:
            raise TableError(f"{index}: no such file; run `make tables` first") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise TableError(f"{index}: {error}") from None
        if not self.index:
            raise TableError(f"{index}: names no corner")
        self.loaded = {}

    @property
    def corners(self):
        return list(self.index)

    def table(self, corner):
        if corner not in self.index:
            raise TableError(f"no tables for corner '{corner}'; {self.folder} has {', '.join(self.index)}")
        try:
            path = self.folder / self.index[corner]["file"]
        except (KeyError, TypeError):
            raise TableError(f"{self.folder / 'index.toml'}: corner {corner} names no file") from None
        if path not in self.loaded:
            self.loaded[path] = self.read(path)
        return self.loaded[path]

    @staticmethod
    def read(path):
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {key: data[key] for key in data.files}
        except FileNotFoundError:
            raise TableError(f"{path}: no such file; run `make tables` first") from None
        except (ValueError, OSError, EOFError) as error:
            raise TableError(f"{path}: not a table file ({error})") from None
        for key in ("vgs", "vds", "vsb", "finger_width_um", "fingers", "other_fingers_um", "finger_vsb"):
            if key not in arrays:
                raise TableError(f"{path}: has no {key}")
        for device in DEVICES:
            for quantity in ("l_um", *QUANTITIES):
                if f"{device}/{quantity}" not in arrays:
                    raise TableError(f"{path}: has no {device}/{quantity}")
            expected = (arrays[f"{device}/l_um"].size, arrays["vsb"].size, arrays["vds"].size, arrays["vgs"].size)
            for quantity in QUANTITIES:
                if arrays[f"{device}/{quantity}"].shape != expected:
                    raise TableError(f"{path}: {device}/{quantity} has shape {arrays[f'{device}/{quantity}'].shape}, not {expected}")
            expected = (arrays["other_fingers_um"].size, expected[0], arrays["finger_vsb"].size) + expected[2:]
            for quantity in FINGER_QUANTITIES:
                key = f"{device}/fingers/{quantity}"
                if key not in arrays:
                    raise TableError(f"{path}: has no {key}")
                if arrays[key].shape != expected:
                    raise TableError(f"{path}: {key} has shape {arrays[key].shape}, not {expected}")
        return arrays

    def column(self, device, corner, l_um, vds, vsb):
        """Each quantity over the VGS axis at one length, VDS and VSB, per um of width."""
        if device not in DEVICES:
            raise TableError(f"no tables for device '{device}'; the tables hold {', '.join(DEVICES)}")
        table = self.table(corner)
        width = float(table["finger_width_um"]) * int(table["fingers"])
        lengths = table[f"{device}/l_um"]

        # Interpolate in log L, where the quantities bend least
        if not math.isfinite(l_um) or l_um < lengths[0] * (1 - 1e-9) or l_um > lengths[-1] * (1 + 1e-9):
            raise TableError(f"L = {l_um:g} um lies outside the table's range {lengths[0]:g} to {lengths[-1]:g} um")
        along_l, l_weights = stencil(np.log(lengths), min(max(math.log(l_um), math.log(lengths[0])), math.log(lengths[-1])), "L")
        along_vsb, vsb_weights = stencil(table["vsb"], vsb, "VSB")
        along_vds, vds_weights = stencil(table["vds"], vds, "VDS")
        columns = {}
        for quantity in QUANTITIES:
            block = table[f"{device}/{quantity}"][along_l, along_vsb, along_vds].astype(float)
            if quantity in LOG_QUANTITIES:
                block = np.log(np.maximum(block, TINY))
            value = np.einsum("i,j,k,ijkv->v", l_weights, vsb_weights, vds_weights, block)
            if quantity in LOG_QUANTITIES:
                value = np.exp(value)
            columns[quantity] = value if quantity in BIAS_QUANTITIES else value / width
        return table["vgs"], columns

    @staticmethod
    def along_vgs(axis, columns, quantity, vgs):
        along, weights = stencil(axis, vgs, "VGS")
        if quantity in LOG_QUANTITIES:
            return float(np.exp(weights @ np.log(np.maximum(columns[quantity][along], TINY))))
        return float(weights @ columns[quantity][along])

    def lookup(self, device, corner, l_um, vds, vsb=0.0, vgs=None, gm_id=None):
        """A device at one bias, given VGS or gm/ID; every voltage is a magnitude, VSB reverse-biases."""
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        axis, columns = self.column(device, corner, l_um, vds, vsb)
        if gm_id is not None:
            vgs = self.vgs_for(axis, columns, gm_id)
        values = {q: self.along_vgs(axis, columns, q, vgs) for q in QUANTITIES}
        return Point(device, corner, l_um, float(vgs), vds, vsb, values)

    @staticmethod
    def vgs_for(axis, columns, gm_id):
        """VGS where gm/ID takes the value asked, on the branch above the gm/ID peak (the greatest VGS)."""
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = columns["gm"] / columns["id"]
        valid = np.isfinite(ratio) & (columns["id"] > 0)
        if not valid.any():
            raise TableError("gm/ID has no valid value at this length and bias")
        peak = int(np.argmax(np.where(valid, ratio, -np.inf)))
        branch = ratio[peak:]
        low, high = float(np.nanmin(branch)), float(branch[0])
        if not math.isfinite(gm_id) or gm_id > high or gm_id < low:
            raise TableError(f"gm/ID = {gm_id:g} /V lies outside the table's range {low:.3g} to {high:.3g} /V at this length and bias")

        # The branch falls with VGS; find the last node still at or above the target, then refine
        above = np.nonzero(branch >= gm_id)[0]
        node = peak + int(above[-1])
        if node == len(axis) - 1:
            return float(axis[-1])
        lower, upper = float(axis[node]), float(axis[node + 1])
        for _ in range(40):
            middle = 0.5 * (lower + upper)
            if Tables.along_vgs(axis, columns, "gm", middle) / Tables.along_vgs(axis, columns, "id", middle) >= gm_id:
                lower = middle
            else:
                upper = middle
        return 0.5 * (lower + upper)




# Lookups of many points at once

def stencils(axis, values, name, points=4):
    """Start indices and Lagrange weights of 4-node stencils for an array of values on axis."""
    values = np.asarray(values, dtype=float)
    low, high = float(axis[0]), float(axis[-1])
    tolerance = 1e-9 * max(1.0, abs(high))
    outside = ~np.isfinite(values) | (values < low - tolerance) | (values > high + tolerance)
    if outside.any():
        worst = values[outside].flat[0]
        raise TableError(f"{name} = {worst:g} lies outside the table's range {low:g} to {high:g}")
    size = min(points, len(axis))
    position = np.searchsorted(axis, values, side="right") - 1
    start = np.clip(position - (size // 2 - 1), 0, len(axis) - size)
    nodes = np.asarray(axis, dtype=float)[start[..., None] + np.arange(size)]
    weights = np.ones(values.shape + (size,))
    for i in range(size):
        for j in range(size):
            if i != j:
                weights[..., i] *= (values - nodes[..., j]) / (nodes[..., i] - nodes[..., j])
    return start, weights


def lagrange(nodes, values, at):
    """Value and slope at 'at' of the polynomial through nodes and values (last axis), for arrays."""
    size = nodes.shape[-1]
    total = np.zeros(np.shape(at))
    slope = np.zeros(np.shape(at))
    for i in range(size):
        basis = np.ones(np.shape(at))
        derivative = np.zeros(np.shape(at))
        for j in range(size):
            if i == j:
                continue
            factor = (at - nodes[..., j]) / (nodes[..., i] - nodes[..., j])
            derivative = derivative * factor + basis / (nodes[..., i] - nodes[..., j])
            basis = basis * factor
        total = total + values[..., i] * basis
        slope = slope + values[..., i] * derivative
    return total, slope


class Device:
    """One device at one corner, looked up for arrays of biases; quantities per um of width."""

    def __new__(cls, tables, device, corner):
        cache = tables.__dict__.setdefault("devices", {})
        if (device, corner) not in cache:
            instance = super().__new__(cls)
            instance.setup(tables, device, corner)
            cache[device, corner] = instance
        return cache[device, corner]

    def setup(self, tables, device, corner):
        if device not in DEVICES:
            raise TableError(f"no tables for device '{device}'; the tables hold {', '.join(DEVICES)}")
        table = tables.table(corner)
        self.device, self.corner = device, corner
        self.width = float(table["finger_width_um"]) * int(table["fingers"])
        self.lengths = table[f"{device}/l_um"].astype(float)
        self.log_lengths = np.log(self.lengths)
        self.vsb, self.vds, self.vgs = (table[key].astype(float) for key in ("vsb", "vds", "vgs"))
        self.data = {}
        for quantity in QUANTITIES:
            values = table[f"{device}/{quantity}"].astype(float)
            if quantity in LOG_QUANTITIES:
                values = np.log(np.maximum(values, TINY)) - math.log(self.width)
            elif quantity not in BIAS_QUANTITIES:
                values = values / self.width
            self.data[quantity] = values
        self.stack = np.ascontiguousarray(np.stack([self.data[q] for q in QUANTITIES], axis=-1))
        self.position = {q: i for i, q in enumerate(QUANTITIES)}

        # Width correction: log of each quantity per width at another finger width over the
        # same at the table's own, in 1/(finger width), with the table's own width as zero
        own = float(table["finger_width_um"])
        others = table["other_fingers_um"].astype(float)
        self.finger_vsb = table["finger_vsb"].astype(float)
        rows = [int(np.argmin(np.abs(self.vsb - v))) for v in self.finger_vsb]
        if any(abs(self.vsb[row] - v) > 1e-6 for row, v in zip(rows, self.finger_vsb)):
            raise TableError(f"corner {corner}: the VSB of the width correction is not on the table's VSB grid")
        order = np.argsort(1 / np.append(others, own))
        self.inverse_fingers = (1 / np.append(others, own))[order]
        corrections = []
        for quantity in FINGER_QUANTITIES:
            other = np.log(np.maximum(table[f"{device}/fingers/{quantity}"].astype(float), TINY))
            other -= np.log(others * int(table["fingers"]))[:, None, None, None, None]
            base = self.data[quantity][:, rows]
            stacked = np.concatenate([other - base[None], np.zeros((1,) + base.shape)], axis=0)
            corrections.append(stacked[order])
        self.correction = np.ascontiguousarray(np.stack(corrections, axis=-1))

    def finger_weights(self, finger_um):
        """Weights of the width-correction nodes for arrays of finger widths, linear in 1/width."""
        finger_um = np.asarray(finger_um, dtype=float)
        inverse = 1 / np.where(finger_um > 0, finger_um, np.nan)
        low, high = self.inverse_fingers[0], self.inverse_fingers[-1]
        bad = ~np.isfinite(inverse) | (inverse < low * (1 - 1e-9)) | (inverse > high * (1 + 1e-9))
        if bad.any():
            raise TableError(f"finger width = {finger_um[bad].flat[0]:g} um lies outside the table's range "
                             f"{1 / high:g} to {1 / low:g} um")
        inverse = np.clip(inverse, low, high)
        weights = np.zeros(inverse.shape + (len(self.inverse_fingers),))
        node = np.clip(np.searchsorted(self.inverse_fingers, inverse, side="right") - 1, 0, len(self.inverse_fingers) - 2)
        left, right = self.inverse_fingers[node], self.inverse_fingers[node + 1]
        share = (inverse - left) / (right - left)
        np.put_along_axis(weights, node[..., None], (1 - share)[..., None], axis=-1)
        np.put_along_axis(weights, node[..., None] + 1, share[..., None], axis=-1)
        return weights

    def corrections(self, l_um, vds, vsb, finger_um, vgs=None, only=None):
        """Log corrections of id, gm and gds for a finger width, at one VGS or over the VGS axis.

        only, where given, names the one quantity to correct, and the result then has no last axis.
        """
        l_um, vds, vsb, finger_um = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (l_um, vds, vsb, finger_um)))

        # The correction changes slowly, so it is taken linearly in VSB, VDS and 1/(finger width)
        all_weights = self.finger_weights(finger_um)
        first = np.clip(np.argmax(all_weights > 0, axis=-1), 0, all_weights.shape[-1] - 2)
        f_weights = np.take_along_axis(all_weights, first[..., None] + np.arange(2), axis=-1)
        along_l, l_weights = stencils(self.log_lengths, self.log_lengths_of(l_um), "L")
        along_b, b_weights = stencils(self.finger_vsb, np.clip(vsb, self.finger_vsb[0], self.finger_vsb[-1]), "VSB", points=2)
        along_d, d_weights = stencils(self.vds, vds, "VDS", points=2)
        fi = (first[..., None] + np.arange(2))[..., :, None, None, None]
        li = (along_l[..., None] + np.arange(l_weights.shape[-1]))[..., None, :, None, None]
        bi = (along_b[..., None] + np.arange(b_weights.shape[-1]))[..., None, None, :, None]
        di = (along_d[..., None] + np.arange(d_weights.shape[-1]))[..., None, None, None, :]
        weights = (f_weights[..., :, None, None, None] * l_weights[..., None, :, None, None]
                   * b_weights[..., None, None, :, None] * d_weights[..., None, None, None, :])
        table = self.correction if only is None else self.correction[..., FINGER_QUANTITIES.index(only)]
        last = "" if only is None else None
        if vgs is None:
            block = table[fi, li, bi, di]
            return np.einsum("...fijk,...fijkv" + ("q->...vq" if last is not None else "->...v"), weights, block)
        along_g, g_weights = stencils(self.vgs, vgs, "VGS")
        gi = (along_g[..., None] + np.arange(g_weights.shape[-1]))[..., None, None, None, None, :]
        block = table[fi[..., None], li[..., None], bi[..., None], di[..., None], gi]
        weights = weights[..., None] * g_weights[..., None, None, None, None, :]
        return np.einsum("...fijkv,...fijkv" + ("q->...q" if last is not None else "->..."), weights, block)

    def log_lengths_of(self, l_um):
        l_um = np.asarray(l_um, dtype=float)
        bad = ~np.isfinite(l_um) | (l_um < self.lengths[0] * (1 - 1e-9)) | (l_um > self.lengths[-1] * (1 + 1e-9))
        if bad.any():
            raise TableError(f"L = {l_um[bad].flat[0]:g} um lies outside the table's range {self.lengths[0]:g} to {self.lengths[-1]:g} um")
        return np.clip(np.log(l_um), self.log_lengths[0], self.log_lengths[-1])

    def columns(self, l_um, vds, vsb, quantities):
        """Each quantity over the VGS axis for arrays of L, VDS and VSB, shape (points, VGS)."""
        l_um, vds, vsb = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (l_um, vds, vsb)))
        along_l, l_weights = stencils(self.log_lengths, self.log_lengths_of(l_um), "L")
        along_b, b_weights = stencils(self.vsb, vsb, "VSB")
        along_d, d_weights = stencils(self.vds, vds, "VDS")
        li = (along_l[..., None] + np.arange(l_weights.shape[-1]))[..., :, None, None]
        bi = (along_b[..., None] + np.arange(b_weights.shape[-1]))[..., None, :, None]
        di = (along_d[..., None] + np.arange(d_weights.shape[-1]))[..., None, None, :]
        weights = l_weights[..., :, None, None] * b_weights[..., None, :, None] * d_weights[..., None, None, :]
        return {q: np.einsum("...ijk,...ijkv->...v", weights, self.data[q][li, bi, di]) for q in quantities}

    def at(self, l_um, vgs, vds, vsb, quantities=QUANTITIES, finger_um=None):
        """Quantities at arrays of L, VGS, VDS and VSB, per um of width (log quantities as values).

        finger_um, where given, corrects id, gm and gds for fingers of that width.
        """
        if finger_um is not None:
            result = self.at(l_um, vgs, vds, vsb, quantities)
            corrected = [q for q in FINGER_QUANTITIES if q in result]
            if len(corrected) == 1:
                result[corrected[0]] = result[corrected[0]] * np.exp(self.corrections(l_um, vds, vsb, finger_um, vgs, only=corrected[0]))
            elif corrected:
                shift = self.corrections(l_um, vds, vsb, finger_um, vgs=vgs)
                for index, quantity in enumerate(FINGER_QUANTITIES):
                    if quantity in result:
                        result[quantity] = result[quantity] * np.exp(shift[..., index])
            return result
        l_um, vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (l_um, vgs, vds, vsb)))
        along_l, l_weights = stencils(self.log_lengths, self.log_lengths_of(l_um), "L")
        along_b, b_weights = stencils(self.vsb, vsb, "VSB")
        along_d, d_weights = stencils(self.vds, vds, "VDS")
        along_g, g_weights = stencils(self.vgs, vgs, "VGS")
        li = (along_l[..., None] + np.arange(l_weights.shape[-1]))[..., :, None, None, None]
        bi = (along_b[..., None] + np.arange(b_weights.shape[-1]))[..., None, :, None, None]
        di = (along_d[..., None] + np.arange(d_weights.shape[-1]))[..., None, None, :, None]
        gi = (along_g[..., None] + np.arange(g_weights.shape[-1]))[..., None, None, None, :]
        weights = (l_weights[..., :, None, None, None] * b_weights[..., None, :, None, None]
                   * d_weights[..., None, None, :, None] * g_weights[..., None, None, None, :])
        weights = weights.reshape(weights.shape[:-4] + (-1,))
        if len(quantities) == 1:
            # One quantity: gather from its own array, which is far less to move
            values = {quantities[0]: np.sum(weights * self.data[quantities[0]][li, bi, di, gi].reshape(weights.shape), axis=-1)}
        else:
            gathered = self.stack[li, bi, di, gi].reshape(weights.shape + (len(QUANTITIES),))
            stacked = np.einsum("...s,...sq->...q", weights, gathered)
            values = {quantity: stacked[..., self.position[quantity]] for quantity in quantities}
        return {q: np.exp(v) if q in LOG_QUANTITIES else v for q, v in values.items()}

    def vgs_for_current(self, l_um, id_per_um, vds, vsb, held=False, finger_um=None):
        """VGS at which the drain current per um of width is id_per_um, for arrays of biases.

        held keeps a current outside the table's range at the range's end and returns (VGS, where
        it was held) in place of raising.
        """
        with np.errstate(divide="ignore", invalid="ignore"):
            target = np.log(np.asarray(id_per_um, dtype=float))
        l_um, vds, vsb, target = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (l_um, vds, vsb)), target)
        column = self.columns(l_um, vds, vsb, ("id",))["id"]
        if finger_um is not None:
            column = column + self.corrections(l_um, vds, vsb, finger_um, only="id")
        low, high = column[..., 0], column[..., -1]
        bad = ~np.isfinite(target) | (target < low) | (target > high)
        if held:
            target = np.clip(np.nan_to_num(target, nan=-np.inf), low + 1e-9, high - 1e-9)
        elif bad.any():
            index = np.argwhere(bad)[0] if target.ndim else ()
            raise TableError(f"ID = {np.exp(target[tuple(index)]):.3g} A/um lies outside the table's range "
                             f"{np.exp(low[tuple(index)]):.3g} to {np.exp(high[tuple(index)]):.3g} A/um at this length and bias")

        # The current rises with VGS; bracket the target between two nodes, then solve the cubic
        # through the four nearest nodes by Newton steps from the straight-line guess
        node = np.clip(np.sum(column < target[..., None], axis=-1) - 1, 0, len(self.vgs) - 2)
        size = min(4, len(self.vgs))
        start = np.clip(node - (size // 2 - 1), 0, len(self.vgs) - size)
        nodes = self.vgs[start[..., None] + np.arange(size)]
        values = np.take_along_axis(column, start[..., None] + np.arange(size), axis=-1)
        lower, upper = self.vgs[node], self.vgs[node + 1]
        low_value = np.take_along_axis(column, node[..., None], axis=-1)[..., 0]
        high_value = np.take_along_axis(column, node[..., None] + 1, axis=-1)[..., 0]
        vgs = lower + (target - low_value) / np.where(high_value > low_value, high_value - low_value, 1.0) * (upper - lower)
        for _ in range(6):
            value, slope = lagrange(nodes, values, vgs)
            step = (value - target) / np.where(slope > 0, slope, np.inf)
            vgs = np.clip(vgs - step, lower, upper)
        return (vgs, bad) if held else vgs
