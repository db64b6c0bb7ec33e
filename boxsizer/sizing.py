# Sizing files

import math
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import blocks

# Shortest drawn channel of the kit's thick-oxide devices, in um
MIN_LENGTH_UM = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4}
MIN_FINGER_WIDTH_UM = 0.15
KIT = "ihp-sg13g2"


class SizingError(ValueError):
    """A sizing file that can't be used, with the file and field named."""

    def __init__(self, path, field_name, message):
        self.path = str(path)
        self.field = field_name
        where = f"{path}: {field_name}: " if field_name else f"{path}: "
        super().__init__(where + message)


@dataclass
class Group:
    name: str
    model: str
    devices: list
    w_um: float
    l_um: float
    fingers: int
    units: int

    @property
    def finger_width_um(self):
        return self.w_um / self.fingers

    @property
    def fingers_per_unit(self):
        return self.fingers // self.units

    @property
    def gate_area_um2(self):
        return self.w_um * self.l_um * len(self.devices)


@dataclass
class Sizing:
    path: Path
    cell: str
    kit: str
    source: str
    ibias_ua: float
    currents: dict
    cc_w_um: float
    cc_l_um: float
    topology: object = None
    groups: dict = field(default_factory=dict)
    predicted: dict = field(default_factory=dict)

    def device(self, instance):
        for group in self.groups.values():
            if instance in group.devices:
                return group
        raise KeyError(instance)

    @property
    def instances(self):
        return [name for group in self.groups.values() for name in group.devices]


def kit_root(kit, path="<sizing>"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError(path, "kit", "PDK_ROOT is not set, so no kit can be found")
    return Path(root) / kit


def _number(table, key, path, prefix, positive=True):
    name = f"{prefix}{key}"
    if key not in table:
        raise SizingError(path, name, "missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(path, name, f"{value!r} is not a number")
    if not math.isfinite(value):
        raise SizingError(path, name, f"{value!r} is not finite")
    if positive and value <= 0:
        raise SizingError(path, name, f"{value!r} must be above zero")
    return float(value)


def _integer(table, key, path, prefix):
    name = f"{prefix}{key}"
    if key not in table:
        raise SizingError(path, name, "missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(path, name, f"{value!r} is not a whole number of at least 1")
    return value


def _table(data, key, path):
    value = data.get(key)
    if not isinstance(value, dict):
        raise SizingError(path, key, "missing table" if value is None else "not a table")
    return value


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(path, "", "no such sizing file") from None
    except OSError as error:
        raise SizingError(path, "", f"can't be read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(path, "", f"not valid TOML ({error})") from None
    return parse(data, path)


def parse(data, path="<sizing>"):
    for key in ("cell", "kit", "source"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise SizingError(path, key, "missing or not a string")
    kit = data["kit"]
    root = kit_root(kit, path)
    if not root.is_dir():
        raise SizingError(path, "kit", f"{kit!r} is not installed under PDK_ROOT ({root.parent})")
    if kit != KIT:
        raise SizingError(path, "kit", f"{kit!r} has no devices for {data['cell']}, which is sized on {KIT} only")
    try:
        topology = blocks.topology(data["cell"])
    except blocks.BlockError as error:
        raise SizingError(path, "cell", f"{data['cell']!r} has no topology ({error})") from None

    bias = _table(data, "bias", path)
    currents_table = _table(data, "currents", path)
    currents = {key: _number(currents_table, key, path, "currents.") for key in topology.MIRRORS.values()}
    capacitor = _table(data, "capacitor", path)
    sizing = Sizing(
        path=Path(path),
        cell=data["cell"],
        kit=kit,
        source=data["source"],
        ibias_ua=_number(bias, "ibias_ua", path, "bias."),
        currents=currents,
        cc_w_um=_number(capacitor, "w_um", path, "capacitor."),
        cc_l_um=_number(capacitor, "l_um", path, "capacitor."),
        topology=topology,
        predicted=data.get("predicted", {}),
    )

    groups = _table(data, "group", path)
    for name in groups:
        if name not in topology.GROUPS:
            raise SizingError(path, f"group.{name}", f"not a device group of {sizing.cell}")
    for name, (model, devices) in topology.GROUPS.items():
        if name not in groups:
            raise SizingError(path, f"group.{name}", "missing")
        sizing.groups[name] = _group(groups[name], name, model, devices, path)

    _check_mirrors(sizing, path)
    _check_capacitor(sizing, path)
    return sizing


def _group(table, name, model, devices, path):
    prefix = f"group.{name}."
    if not isinstance(table, dict):
        raise SizingError(path, f"group.{name}", "not a table")
    if table.get("model") != model:
        raise SizingError(path, prefix + "model", f"{table.get('model')!r} must be {model!r}")
    if table.get("devices") != devices:
        raise SizingError(path, prefix + "devices", f"{table.get('devices')!r} must be {devices!r}")
    group = Group(
        name=name,
        model=model,
        devices=list(devices),
        w_um=_number(table, "w_um", path, prefix),
        l_um=_number(table, "l_um", path, prefix),
        fingers=_integer(table, "fingers", path, prefix),
        units=_integer(table, "units", path, prefix),
    )
    if group.l_um < MIN_LENGTH_UM[model] - 1e-9:
        raise SizingError(path, prefix + "l_um", f"{group.l_um} um is below the kit's minimum of {MIN_LENGTH_UM[model]} um for {model}")
    if group.fingers % group.units:
        raise SizingError(path, prefix + "fingers", f"{group.fingers} fingers can't be split into {group.units} equal units")
    if group.finger_width_um < MIN_FINGER_WIDTH_UM - 1e-9:
        raise SizingError(path, prefix + "w_um", f"a finger of {group.finger_width_um:.3f} um is below the kit's minimum of {MIN_FINGER_WIDTH_UM} um")
    return group


def _check_mirrors(sizing, path):
    """Each mirror output copies its reference diode: REFERENCE, which carries the bias current, or a
    diode of MIRROR_REFERENCES, which carries the current that REFERENCE_CURRENTS names."""
    topology = sizing.topology
    others = getattr(topology, "MIRROR_REFERENCES", {})
    fed = getattr(topology, "REFERENCE_CURRENTS", {})
    for name, current in topology.MIRRORS.items():
        reference = others.get(name, topology.REFERENCE)
        ref = sizing.groups[reference]
        group = sizing.groups[name]
        if abs(group.l_um - ref.l_um) > 1e-9 or abs(group.finger_width_um - ref.finger_width_um) > 1e-9:
            raise SizingError(path, f"group.{name}", f"a mirror output must have the length and finger width of group.{reference}")
        ratio = group.fingers / ref.fingers
        into = sizing.currents[fed[reference]] if reference in fed else sizing.ibias_ua
        expected = into * ratio
        if abs(sizing.currents[current] - expected) > 0.01 * expected:
            raise SizingError(path, f"currents.{current}", f"{sizing.currents[current]} uA differs from {expected:g} uA, which the mirror of {group.fingers} over {ref.fingers} fingers gives")


def _check_capacitor(sizing, path):
    for key in ("w_um", "l_um"):
        value = getattr(sizing, f"cc_{key}")
        if not 2.0 <= value <= 30.0:
            raise SizingError(path, f"capacitor.{key}", f"{value} um is outside the kit's cap_cmim range of 2 to 30 um")
