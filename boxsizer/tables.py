# Device tables

import math
import mmap
import os
import re
import shutil
import struct
import tomllib
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice
from .sizing import MIN_LENGTH_UM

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
LN2 = math.log(2.0)

# Lagrange denominators of each axis, by axis and stencil size
SPANS = {}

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

    # Write beside the old file and rename, so that a run that has the old one mapped keeps it whole
    final = Path(folder, f"{corner.key}.npz")
    partial = final.with_suffix(".npz.partial")
    with open(partial, "wb") as stream:
        np.savez(stream, **arrays)
    os.replace(partial, final)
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


def node_capacitances(device):
    """Gate to AC ground, drain to AC ground and gate to drain of one device, in F, from its
    quantities scaled to its width.

    PSP gives the intrinsic parts without overlaps and junctions, so each is added here.
    """
    gate_drain = device["cgd"] + device["cgdol"]
    gate_other = device["cgg"] - device["cgd"] + device["cgsol"]
    drain_other = device["cdd"] - device["cgd"] + device["cjd"]

    # Interpolation on a coarse grid can take a small part just below zero
    return tuple(np.maximum(part, 0.0) for part in (gate_other, drain_other, gate_drain))


# Table files mapped in place

LOCAL_HEADER = b"PK\x03\x04"
CHECK_CHUNK = 1 << 23


def not_a_table(path, reason):
    return TableError(f"{path}: not a table file ({reason})")


def member_array(path, stream, whole, member, buffer):
    """One stored member of an .npz file as an array on the file's map, after its CRC is checked."""
    name = member.filename
    if member.compress_type != zipfile.ZIP_STORED:
        raise TableError(f"{path}: {name} is compressed, and only a stored member can be mapped; "
                         "write the tables with np.savez, not np.savez_compressed")

    # Find the data past the local header, whose extra field need not match the central directory's
    if not 0 <= member.header_offset <= len(whole) - 30:
        raise not_a_table(path, f"the local header of {name} would lie at byte {member.header_offset}")
    stream.seek(member.header_offset)
    local = stream.read(30)
    if len(local) < 30 or local[:4] != LOCAL_HEADER:
        raise not_a_table(path, f"no local header of {name} at byte {member.header_offset}")
    name_size, extra_size = struct.unpack("<HH", local[26:30])
    start = member.header_offset + 30 + name_size + extra_size
    end = start + member.file_size
    if end > len(whole):
        raise not_a_table(path, f"{name} runs past the end of the file")

    # Check the CRC through plain reads, so that the check leaves none of the map resident
    stream.seek(start)
    view = memoryview(buffer)
    remaining, crc = member.file_size, 0
    while remaining:
        count = stream.readinto(view[:min(remaining, len(buffer))])
        if not count:
            raise not_a_table(path, f"{name} is cut short")
        crc = zlib.crc32(view[:count], crc)
        remaining -= count
    if crc != member.CRC:
        raise not_a_table(path, f"CRC of {name} is {crc:08x}, not {member.CRC:08x}")

    # Read the .npy header and map what follows it
    stream.seek(start)
    try:
        version = np.lib.format.read_magic(stream)
        if version == (1, 0):
            shape, fortran, dtype = np.lib.format.read_array_header_1_0(stream)
        elif version == (2, 0):
            shape, fortran, dtype = np.lib.format.read_array_header_2_0(stream)
        else:
            raise ValueError(f".npy version {version[0]}.{version[1]} is not read here")
    except ValueError as error:
        raise not_a_table(path, f"{name}: {error}") from None
    if dtype.hasobject:
        raise not_a_table(path, f"{name} holds Python objects")
    if fortran and len(shape) > 1:
        raise not_a_table(path, f"{name} is stored in Fortran order, which a lookup can't use in place")
    offset = stream.tell()
    count = math.prod(shape)
    if offset + count * dtype.itemsize != end:
        raise not_a_table(path, f"{name} gives {shape} of {dtype}, which is not its {member.file_size} bytes")
    array = np.frombuffer(whole, dtype=dtype, count=count, offset=offset).reshape(shape)

    # Copy the scalars and axes, which are small, so that they are aligned and writable like any array
    return array.copy() if array.ndim < 2 else array


def mapped(path):
    """Members of an uncompressed .npz file by name; the quantities stay on a read-only map of the file."""
    try:
        with zipfile.ZipFile(path) as archive:
            members = archive.infolist()
        stream = open(path, "rb")
    except FileNotFoundError:
        raise TableError(f"{path}: no such file; run `make tables` first") from None
    except (zipfile.BadZipFile, OSError, ValueError, EOFError) as error:
        raise not_a_table(path, error) from None
    with stream:
        whole = mmap.mmap(stream.fileno(), 0, access=mmap.ACCESS_READ)
        buffer = bytearray(CHECK_CHUNK)
        return {member.filename.removesuffix(".npy"): member_array(path, stream, whole, member, buffer) for member in members}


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
        arrays = mapped(path)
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
                if arrays[f"{device}/{quantity}"].dtype != np.dtype("<f4"):
                    raise TableError(f"{path}: {device}/{quantity} holds {arrays[f'{device}/{quantity}'].dtype}, not float32")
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
            block = table[f"{device}/{quantity}"][along_l, along_vsb, along_vds]
            block = logarithm(block) if quantity in LOG_QUANTITIES else block.astype(float)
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

def logarithm(values):
    """Natural log in double precision of single-precision values raised to TINY, within 1e-7.

    On the development machine, which has no AVX-512, numpy took 4 to 10 ns for the log of a double
    and 2.6 ns for that of a single, and the logs of the nodes cost more than their gather. The log
    of the mantissa is therefore taken in single precision and the exponent added exactly. Zero,
    subnormal, negative and non-finite values take the double-precision way.
    """
    bits = np.ascontiguousarray(values, dtype=np.float32).view(np.int32)
    field = bits >> 23
    mantissa = bits & 0x7FFFFF
    mantissa |= 0x3F800000
    mantissa = mantissa.view(np.float32)
    np.log(mantissa, out=mantissa)
    found = np.multiply(field - 127, LN2)
    found += mantissa
    if field.size and (field.min() <= 0 or field.max() >= 255):
        odd = (field <= 0) | (field >= 255)
        with np.errstate(invalid="ignore"):
            found[odd] = np.log(np.maximum(bits[odd].view(np.float32).astype(float), TINY))
    return found


def stencils(axis, values, name, points=4):
    """Start indices and Lagrange weights of 4-node stencils for an array of values on axis."""
    values = np.asarray(values, dtype=float)
    axis = np.asarray(axis, dtype=float)
    low, high = axis[0], axis[-1]
    tolerance = 1e-9 * max(1.0, abs(high))

    # Compare so that NaN fails too
    inside = (values >= low - tolerance) & (values <= high + tolerance)
    if not inside.all():
        worst = values[~inside].flat[0]
        raise TableError(f"{name} = {worst:g} lies outside the table's range {low:g} to {high:g}")
    size = min(points, len(axis))
    start = np.minimum(np.maximum(axis.searchsorted(values, side="right") - size // 2, 0), len(axis) - size)

    # Each weight is the product of the differences to the other nodes over the same product
    # taken at the node, which depends on the axis alone and is kept for every start
    key = (axis.tobytes(), size)
    if key not in SPANS:
        nodes = np.lib.stride_tricks.sliding_window_view(axis, size)
        SPANS[key] = np.prod(nodes[:, :, None] - nodes[:, None, :] + np.eye(size), axis=-1)
    differences = values[..., None] - axis[start[..., None] + np.arange(size)]
    products = np.ones(differences.shape)
    for node in range(size):
        for other in range(size):
            if other != node:
                products[..., node] *= differences[..., other]
    return start, products / SPANS[key][start]


def divided_differences(nodes, values):
    """Coefficients of the Newton form of the polynomial through nodes and values (last axis), for arrays."""
    found = np.array(values, dtype=float)
    size = nodes.shape[-1]
    for level in range(1, size):
        found[..., level:] = (found[..., level:] - found[..., level - 1:-1]) / (nodes[..., level:] - nodes[..., :size - level])
    return found


def newton_form(nodes, coefficients, at):
    """Value and slope at 'at' of the polynomial of divided_differences(), for arrays."""
    value, slope = coefficients[..., -1], np.zeros(np.shape(at))
    for index in range(nodes.shape[-1] - 2, -1, -1):
        offset = at - nodes[..., index]
        slope = slope * offset + value
        value = value * offset + coefficients[..., index]
    return value, slope


def plan(shape, along, weights):
    """Flat index of the first node, offsets of every node, and their weights, of stencils over the
    leading axes of an array of shape, for flat arrays of points.

    The weights multiply in the order of the axes, and the nodes are laid out with the first axis
    fastest. Nodes far apart in memory then follow each other, so that a gather has many cache
    lines in flight, not four nodes of one line at a time.
    """
    count = len(along)
    strides = [math.prod(shape[axis + 1:]) for axis in range(count)]
    first = sum(start.astype(np.intp) * stride for start, stride in zip(along, strides))
    offsets = np.zeros((), dtype=np.intp)
    for part, stride in reversed(list(zip(weights, strides))):
        offsets = offsets[..., None] + np.arange(part.shape[-1], dtype=np.intp) * stride
    product = 1.0
    for axis, part in enumerate(weights):
        product = product * part.reshape(part.shape[:1] + (1,) * axis + part.shape[1:] + (1,) * (count - axis - 1))
    product = product.transpose((0,) + tuple(range(count, 0, -1))).reshape(len(product), -1)
    return first, offsets.ravel(), product


def subset(stencil, which):
    """The stencil of plan() for some of its points."""
    first, offsets, weights = stencil
    return first[which], offsets, weights[which]


def contract(values, weights):
    """Weighted sums over the last axis of values (..., points, count, nodes) with weights (points, nodes)."""
    return np.matmul(values, weights[:, :, None])[..., 0]


class Device:
    """One device at one corner, looked up for arrays of biases; quantities per um of width.

    The quantities stay on the table file's map in single precision. A lookup takes only the
    nodes around each point, and converts and interpolates them in double precision.
    """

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
        self.device, self.corner, self.table = device, corner, table
        self.width = float(table["finger_width_um"]) * int(table["fingers"])
        self.lengths = table[f"{device}/l_um"].astype(float)
        self.log_lengths = np.log(self.lengths)
        self.vsb, self.vds, self.vgs = (table[key].astype(float) for key in ("vsb", "vds", "vgs"))
        self.finger_vsb = table["finger_vsb"].astype(float)
        self.shape = table[f"{device}/id"].shape

        # Take through four-byte views without a float type: a member can start at any byte of
        # the file, and numpy copies a whole misaligned float array before it takes from it
        self.items = {q: table[f"{device}/{q}"].reshape(-1).view("S4") for q in QUANTITIES}

        # Corners that share a table file share its width correction
        shared = next((other for other in tables.devices.values() if other.device == device and other.table is table), None)
        if shared is None:
            self.inverse_fingers, self.correction = self.width_correction(table, corner)
        else:
            self.inverse_fingers, self.correction = shared.inverse_fingers, shared.correction
        self.shifted = {q: self.correction[index].reshape(-1) for index, q in enumerate(FINGER_QUANTITIES)}

        # VGS nodes that vgs_for_current() reads around its guess
        self.window = min(len(self.vgs), 10)

    def width_correction(self, table, corner):
        """Nodes in 1/(finger width) and, in single precision, the log of each quantity per width at
        each finger width over the same at the table's own, shape (quantity, finger, L, VSB, VDS, VGS)."""
        own = float(table["finger_width_um"])
        others = table["other_fingers_um"].astype(float)
        rows = [int(np.argmin(np.abs(self.vsb - v))) for v in self.finger_vsb]
        if any(abs(self.vsb[row] - v) > 1e-6 for row, v in zip(rows, self.finger_vsb)):
            raise TableError(f"corner {corner}: the VSB of the width correction is not on the table's VSB grid")
        order = np.argsort(1 / np.append(others, own))
        shape = (len(self.lengths), len(self.finger_vsb), len(self.vds), len(self.vgs))
        correction = np.empty((len(FINGER_QUANTITIES), len(order)) + shape, dtype=np.float32)
        for index, quantity in enumerate(FINGER_QUANTITIES):
            other = np.log(np.maximum(table[f"{self.device}/fingers/{quantity}"].astype(float), TINY))
            other -= np.log(others * int(table["fingers"]))[:, None, None, None, None]
            base = np.log(np.maximum(table[f"{self.device}/{quantity}"][:, rows].astype(float), TINY)) - math.log(self.width)
            correction[index] = np.concatenate([other - base[None], np.zeros((1,) + base.shape)])[order]
        return (1 / np.append(others, own))[order], correction

    def take(self, quantities, stencil, nodes, vgs_weights=None):
        """Quantities at VGS nodes (points, count), interpolated over the stencil of plane(): the log
        per width for LOG_QUANTITIES, as they are for BIAS_QUANTITIES, per width for the rest.

        Returns the quantities in the order of the values, log ones first, and the values (quantities,
        points, count), or (quantities, points) interpolated over the nodes with vgs_weights.
        """
        first, offsets, weights = stencil
        quantities = sorted(quantities, key=lambda q: (q not in LOG_QUANTITIES, q in BIAS_QUANTITIES))
        index = (first[:, None] + nodes)[:, :, None] + offsets
        if vgs_weights is not None:
            # One product over all nodes, which is faster than two over small axes
            weights = (vgs_weights[:, :, None] * weights[:, None, :]).reshape(len(weights), -1)
            index = index.reshape(len(index), 1, -1)
        taken = np.empty((len(quantities),) + index.shape, dtype="S4")
        for row, quantity in enumerate(quantities):
            self.items[quantity].take(index, out=taken[row], mode="clip")

        # Widen to double precision, the log quantities through their log
        taken = taken.view(np.float32)
        logs = sum(q in LOG_QUANTITIES for q in quantities)
        widths = len(quantities) - sum(q in BIAS_QUANTITIES for q in quantities)
        parts = [logarithm(taken[:logs])] if logs else []
        parts += [taken[logs:].astype(float)] if logs < len(quantities) else []
        values = np.concatenate([contract(part, weights) for part in parts])
        values[:logs] -= math.log(self.width)
        values[logs:widths] /= self.width
        return quantities, values if vgs_weights is None else values[..., 0]

    def shifts(self, quantities, stencil, nodes, vgs_weights=None):
        """Log corrections of quantities at VGS nodes (points, count) over the stencil of
        finger_plane(), shape (quantities, points, count), or (quantities, points) as in take()."""
        first, offsets, weights = stencil
        index = (first[:, None] + nodes)[:, :, None] + offsets
        if vgs_weights is not None:
            weights = (vgs_weights[:, :, None] * weights[:, None, :]).reshape(len(weights), -1)
            index = index.reshape(len(index), 1, -1)
        values = contract(np.stack([self.shifted[q].take(index, mode="clip") for q in quantities]).astype(float), weights)
        return values if vgs_weights is None else values[..., 0]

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

    def log_lengths_of(self, l_um):
        l_um = np.asarray(l_um, dtype=float)
        bad = ~np.isfinite(l_um) | (l_um < self.lengths[0] * (1 - 1e-9)) | (l_um > self.lengths[-1] * (1 + 1e-9))
        if bad.any():
            raise TableError(f"L = {l_um[bad].flat[0]:g} um lies outside the table's range {self.lengths[0]:g} to {self.lengths[-1]:g} um")
        return np.clip(np.log(l_um), self.log_lengths[0], self.log_lengths[-1])

    def along_l(self, l_um):
        return stencils(self.log_lengths, self.log_lengths_of(l_um), "L")

    def plane(self, lengths, vds, vsb):
        """Stencil over L (along_l() of the lengths), VSB and VDS of the main table, for flat arrays."""
        along_l, l_weights = lengths
        along_b, b_weights = stencils(self.vsb, vsb, "VSB")
        along_d, d_weights = stencils(self.vds, vds, "VDS")
        return plan(self.shape, (along_l, along_b, along_d), (l_weights, b_weights, d_weights))

    def finger_plane(self, lengths, vds, vsb, finger_um):
        """Stencil over finger width, L (along_l() of the lengths), VSB and VDS of the width
        correction, for flat arrays."""
        # The correction changes slowly, so it is taken linearly in VSB, VDS and 1/(finger width)
        all_weights = self.finger_weights(finger_um)
        first = np.clip(np.argmax(all_weights > 0, axis=-1), 0, all_weights.shape[-1] - 2)
        f_weights = np.take_along_axis(all_weights, first[..., None] + np.arange(2), axis=-1)
        along_l, l_weights = lengths
        along_b, b_weights = stencils(self.finger_vsb, np.clip(vsb, self.finger_vsb[0], self.finger_vsb[-1]), "VSB", points=2)
        along_d, d_weights = stencils(self.vds, vds, "VDS", points=2)
        return plan(self.correction.shape[1:], (first, along_l, along_b, along_d), (f_weights, l_weights, b_weights, d_weights))

    def vgs_stencil(self, vgs):
        along, weights = stencils(self.vgs, vgs, "VGS")
        return along[:, None] + np.arange(weights.shape[-1]), weights

    def corrections(self, l_um, vds, vsb, finger_um, vgs=None, only=None):
        """Log corrections of id, gm and gds for a finger width, at one VGS or over the VGS axis.

        only, where given, names the one quantity to correct, and the result then has no last axis.
        """
        arrays = (l_um, vds, vsb, finger_um) if vgs is None else (l_um, vds, vsb, finger_um, vgs)
        arrays = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in arrays))
        shape = arrays[0].shape
        l_um, vds, vsb, finger_um, *vgs = (x.reshape(-1) for x in arrays)
        quantities = FINGER_QUANTITIES if only is None else (only,)
        stencil = self.finger_plane(self.along_l(l_um), vds, vsb, finger_um)
        if vgs:
            nodes, g_weights = self.vgs_stencil(vgs[0])
            shift = self.shifts(quantities, stencil, nodes, g_weights)
        else:
            shift = self.shifts(quantities, stencil, np.broadcast_to(np.arange(len(self.vgs)), (len(l_um), len(self.vgs))))
            shape = shape + (len(self.vgs),)
        shift = np.moveaxis(shift, 0, -1).reshape(shape + (len(quantities),))
        return shift[..., 0] if only is not None else shift

    def columns(self, l_um, vds, vsb, quantities):
        """Each quantity over the VGS axis for arrays of L, VDS and VSB, shape (points, VGS): the
        log per width for LOG_QUANTITIES, as they are for BIAS_QUANTITIES, per width for the rest."""
        l_um, vds, vsb = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (l_um, vds, vsb)))
        shape = l_um.shape
        nodes = np.broadcast_to(np.arange(len(self.vgs)), (l_um.size, len(self.vgs)))
        ordered, values = self.take(quantities, self.plane(self.along_l(l_um.reshape(-1)), vds.reshape(-1), vsb.reshape(-1)), nodes)
        return {q: values[row].reshape(shape + (len(self.vgs),)) for row, q in enumerate(ordered)}

    def at(self, l_um, vgs, vds, vsb, quantities=QUANTITIES, finger_um=None):
        """Quantities at arrays of L, VGS, VDS and VSB, per um of width (log quantities as values).

        finger_um, where given, corrects id, gm and gds for fingers of that width.
        """
        arrays = (l_um, vgs, vds, vsb) if finger_um is None else (l_um, vgs, vds, vsb, finger_um)
        arrays = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in arrays))
        shape = arrays[0].shape
        l_um, vgs, vds, vsb, *finger_um = (x.reshape(-1) for x in arrays)
        lengths = self.along_l(l_um)
        stencil = self.plane(lengths, vds, vsb)
        nodes, g_weights = self.vgs_stencil(vgs)
        ordered, values = self.take(quantities, stencil, nodes, g_weights)

        # Add the width correction to the logs of id, gm and gds
        corrected = [q for q in FINGER_QUANTITIES if q in quantities]
        if finger_um and corrected:
            shift = self.shifts(corrected, self.finger_plane(lengths, vds, vsb, finger_um[0]), nodes, g_weights)
            for row, quantity in enumerate(corrected):
                values[ordered.index(quantity)] += shift[row]
        logs = sum(q in LOG_QUANTITIES for q in ordered)
        values[:logs] = np.exp(values[:logs])
        found = {q: values[row].reshape(shape)[()] for row, q in enumerate(ordered)}
        return {q: found[q] for q in quantities}

    def vgs_for_current(self, l_um, id_per_um, vds, vsb, held=False, finger_um=None):
        """VGS at which the drain current per um of width is id_per_um, for arrays of biases.

        held keeps a current outside the table's range at the range's end and returns (VGS, where
        it was held) in place of raising.
        """
        with np.errstate(divide="ignore", invalid="ignore"):
            target = np.log(np.asarray(id_per_um, dtype=float))
        arrays = (l_um, vds, vsb, target) if finger_um is None else (l_um, vds, vsb, target, finger_um)
        arrays = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in arrays))
        shape = arrays[0].shape
        l_um, vds, vsb, target, *finger_um = (x.reshape(-1) for x in arrays)
        lengths = self.along_l(l_um)
        stencil = self.plane(lengths, vds, vsb)
        if finger_um:
            finger_stencil = self.finger_plane(lengths, vds, vsb, finger_um[0])

        def column(nodes, which):
            """Log of ID per width, width correction included, at VGS nodes (points, count) of some points."""
            found = self.take(("id",), subset(stencil, which), nodes)[1][0]
            return found + self.shifts(("id",), subset(finger_stencil, which), nodes)[0] if finger_um else found

        # Read both ends, which give the range
        count, points = len(self.vgs), len(target)
        everyone = np.arange(points)
        ends = column(np.broadcast_to(np.array([0, count - 1]), (points, 2)), everyone)
        low, high = ends[:, 0], ends[:, 1]
        bad = ~np.isfinite(target) | (target < low) | (target > high)
        if held:
            target = np.clip(np.nan_to_num(target, nan=-np.inf), low + 1e-9, high - 1e-9)
        elif bad.any():
            index = np.argmax(bad)
            raise TableError(f"ID = {np.exp(target[index]):.3g} A/um lies outside the table's range "
                             f"{np.exp(low[index]):.3g} to {np.exp(high[index]):.3g} A/um at this length and bias")

        # Guess the crossing from the stored current of the nearest table row, which needs no log
        corner_node, offsets, weights = stencil
        row = corner_node + offsets[np.argmax(weights, axis=-1)]
        stored = self.items["id"].take(row[:, None] + np.arange(count), mode="clip").view(np.float32)
        guess = np.sum(stored < (np.exp(target) * self.width)[:, None], axis=-1)

        # The current rises with VGS. Read a window of nodes around the guess, and count the nodes
        # below the target there, as over the whole column, for the last node below it
        width, size = self.window, min(4, count)
        start = np.clip(guess - width // 2, 0, count - width)
        window = column(start[:, None] + np.arange(width), everyone)
        node = np.clip(start + np.sum(window < target[:, None], axis=-1) - 1, 0, count - 2)
        first = np.clip(node - (size // 2 - 1), 0, count - size)

        # Keep the cubic inside the window where a column that is not monotonic misleads the count
        first = np.clip(first, start, start + width - size)
        values = np.take_along_axis(window, (first - start)[:, None] + np.arange(size), axis=-1)

        # Read the whole column where the crossing lies outside the window or too near its edge
        # for the cubic, which happens high in strong inversion, where the current barely moves
        missed = ((start > 0) & (window[:, 1] >= target)) | ((start < count - width) & (window[:, -2] < target))
        if missed.any():
            which = np.nonzero(missed)[0]
            whole = column(np.broadcast_to(np.arange(count), (which.size, count)), which)
            node[which] = np.clip(np.sum(whole < target[which, None], axis=-1) - 1, 0, count - 2)
            first[which] = np.clip(node[which] - (size // 2 - 1), 0, count - size)
            values[which] = np.take_along_axis(whole, first[which, None] + np.arange(size), axis=-1)
        node = np.clip(node, first, first + size - 2)

        # Then solve the cubic through the four nearest nodes by Newton steps from the straight-line guess
        nodes = self.vgs[first[:, None] + np.arange(size)]
        lower, upper = self.vgs[node], self.vgs[node + 1]
        low_value, high_value = values[np.arange(points), node - first], values[np.arange(points), node - first + 1]
        vgs = lower + (target - low_value) / np.where(high_value > low_value, high_value - low_value, 1.0) * (upper - lower)
        coefficients = divided_differences(nodes, values)
        for _ in range(6):
            value, slope = newton_form(nodes, coefficients, vgs)
            step = (value - target) / np.where(slope > 0, slope, np.inf)
            vgs = np.clip(vgs - step, lower, upper)
        vgs = vgs.reshape(shape)
        return (vgs, bad.reshape(shape)) if held else vgs
