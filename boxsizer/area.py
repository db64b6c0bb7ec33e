# Gate and capacitor area against the layout

import importlib.util
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import optimize, sizing

REPO = Path(__file__).resolve().parents[1]
LAYER_READER = REPO / "layout_checks" / "layers.py"

# Magic draws device generators on 10 nm, which optimize.GRID_UM holds as well
GRID_UM = optimize.GRID_UM

# Differences below a square nanometre are rounding of the predicted products
RESOLUTION_UM2 = 1e-6
CAPACITOR_MODEL = "cap_cmim"

UNIT = re.compile(r"(?P<device>.+)_u(?P<index>\d+)")
DUMMY = re.compile(r"DUMMY_(?P<group>.+)")

# Magic's GDS writer grows the thick oxide and the implants past the diffusion
# it covers (ThickGateOx by 0.27 um around the hv rings). Magic's own box and
# the LEF SIZE leave that growth out, so the cell box is taken over every other
# layer, and the full extent is reported beside it.
GROWN_LAYERS = ("ThickGateOx.drawing", "pSD.drawing", "nSD.drawing")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class AreaError(Exception):
    pass


# Schematic netlist

@dataclass
class Instance:
    name: str
    model: str
    parameters: dict


def spice_number(text):
    """A SPICE value such as 197.6u or 1.2e-6, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read_netlist(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AreaError(f"{path}: no such netlist (make netlist writes it)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AreaError(f"{path}: cannot be read ({error})") from None

    # Join continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    instances = {}
    inside = ended = False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            inside, ended = False, True
        elif inside and not keyword.startswith("."):
            if not keyword.startswith("x"):
                raise AreaError(f"{path}:{number}: {words[0]} is not a subcircuit call of the kit's devices")
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise AreaError(f"{path}:{number}: {words[0]} names no model")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    try:
                        parameters[key.lower()] = spice_number(value)
                    except ValueError:
                        raise AreaError(f"{path}:{number}: {word} is not a number") from None
            instances[words[0][1:]] = Instance(words[0][1:], positional[-1], parameters)
    if not ended:
        raise AreaError(f"{path}: no complete .subckt {cell}")
    if not instances:
        raise AreaError(f"{path}: .subckt {cell} holds no device")
    return instances


def check_instance(instance, expected, path):
    """Hold the netlist's sizes of one device to those of the sizing file."""
    for key, value in expected.items():
        if key not in instance.parameters and key != "m":
            raise AreaError(f"{path}: {instance.name} has no {key}=")
        found = instance.parameters.get(key, 1.0)
        if abs(found - value) > 1e-6 * abs(value):
            raise AreaError(f"{path}: {instance.name} has {key}={found:g}, the sizing file gives {value:g}")


# Layout

def layer_table():
    """The kit's layer table, read by the reader of the project's layout checks."""
    try:
        module_spec = importlib.util.spec_from_file_location("boxsizer_layout_layers", LAYER_READER)
        layers = importlib.util.module_from_spec(module_spec)
        module_spec.loader.exec_module(layers)
    except FileNotFoundError:
        raise AreaError(f"no layer reader at {LAYER_READER}") from None
    except ImportError as error:
        raise AreaError(f"the klayout Python module is not installed for {sys.executable} ({error})") from None
    try:
        return layers.read_table()
    except layers.CheckError as error:
        raise AreaError(f"cannot read the kit's layer table: {error}") from None


@dataclass
class CellArea:
    """Area of one cell, its own and that of its children, in dbu squared."""

    gate: int
    fingers: int
    plate: int
    placements: int


@dataclass
class Drawing:
    path: Path
    cell: str
    dbu: float
    cells: dict
    gate: int
    plate: int
    box: tuple
    extent: tuple

    def um2(self, value):
        return round(value * self.dbu * self.dbu, 6)


def placements(layout, top):
    """Times each cell under top is placed, arrays counted in full."""
    count = {top.cell_index(): 1}
    for index in layout.each_cell_top_down():
        if index not in count:
            continue
        for instance in layout.cell(index).each_inst():
            child = instance.cell_index
            count[child] = count.get(child, 0) + count[index] * instance.cell_inst.size()
    return count


def read_layout(path, cell, table):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such GDS file (make layout writes it)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0].replace(f", in file: {path}", "").replace(f": {path}", "")
        raise AreaError(f"{path}: not a readable GDS file ({reason})") from None
    top = layout.cell(cell) if layout.has_cell(cell) else None
    if top is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise AreaError(f"{path}: no cell {cell} in the GDS (its top cells: {names})")

    def index(name):
        if name not in table:
            raise AreaError(f"layer {name} is not in the kit's layer table")
        return layout.find_layer(*table[name])

    activ, poly, mim = index("Activ.drawing"), index("GatPoly.drawing"), index("MIM.drawing")

    def region(target, layer):
        return db.Region(target.begin_shapes_rec(layer)) if layer is not None else db.Region()

    def gates(target):
        return region(target, activ) & region(target, poly)

    count = placements(layout, top)
    cells = {}
    for cell_index, times in count.items():
        child = layout.cell(cell_index)
        if child.cell_index() == top.cell_index():
            continue
        found = gates(child).merged()
        cells[child.name] = CellArea(found.area(), found.count(), region(child, mim).merged().area(), times)

    # Cell box as Magic gives it, and the full extent of every layer
    grown = {layout.find_layer(*table[name]) for name in GROWN_LAYERS if name in table}
    box = db.Box()
    for layer in layout.layer_indexes():
        if layer not in grown:
            box += top.bbox_per_layer(layer)
    extent = top.bbox()
    if box.empty():
        raise AreaError(f"{path}: cell {cell} is empty")
    as_um = lambda b: (b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu)
    return Drawing(path, cell, layout.dbu, cells, gates(top).merged().area(), region(top, mim).merged().area(),
                   as_um(box), as_um(extent))


# Comparison

@dataclass
class Row:
    name: str
    predicted_um2: float
    drawn_um2: float

    @property
    def difference_um2(self):
        return round((self.drawn_um2 - self.predicted_um2) / RESOLUTION_UM2) * RESOLUTION_UM2

    @property
    def error(self):
        return self.difference_um2 / self.predicted_um2 if self.predicted_um2 else float("inf")


@dataclass
class DeviceRow(Row):
    model: str = ""
    fingers: int = 0
    units: int = 0
    finger_width_um: float = 0.0
    length_um: float = 0.0
    drawn_fingers: int = 0
    drawn_units: int = 0

    @property
    def tolerance_um2(self):
        """Gate area that one grid step of every finger's width and length adds."""
        return self.fingers * ((self.finger_width_um + GRID_UM) * (self.length_um + GRID_UM)
                               - self.finger_width_um * self.length_um)

    @property
    def beyond_grid(self):
        return abs(self.difference_um2) > self.tolerance_um2 + RESOLUTION_UM2 / 2


@dataclass
class DummyRow(Row):
    predicted_count: float = 0.0
    drawn_count: int = 0


@dataclass
class CapacitorRow(Row):
    width_um: float = 0.0
    length_um: float = 0.0
    placements: int = 0


@dataclass
class Report:
    cell: str
    sources: dict
    devices: list
    dummies: list
    capacitors: list
    outline_um2: float
    outline_width_um: float
    box: tuple
    extent: tuple

    @property
    def box_um2(self):
        return (self.box[2] - self.box[0]) * (self.box[3] - self.box[1])

    def totals(self):
        found = {}
        for name, rows in (("devices", self.devices), ("dummies", self.dummies), ("capacitors", self.capacitors)):
            found[name] = Row(name, sum(r.predicted_um2 for r in rows), sum(r.drawn_um2 for r in rows))
        found["all"] = Row("all", sum(r.predicted_um2 for r in found.values()), sum(r.drawn_um2 for r in found.values()))
        return found

    @property
    def fill(self):
        total = self.totals()["all"]
        return total.predicted_um2 / self.outline_um2, total.drawn_um2 / self.box_um2

    @property
    def outline_error(self):
        return (self.outline_um2 - self.box_um2) / self.box_um2


def worst(rows):
    """The row with the largest error in size, the first of equals."""
    if not rows:
        raise AreaError("no device to compare")
    chosen = rows[0]
    for row in rows[1:]:
        if abs(row.error) > abs(chosen.error):
            chosen = row
    return chosen


def compare(loaded, instances, drawing, spec, sources, netlist_path="<netlist>"):
    um2 = drawing.um2
    owned = set()

    # Devices of the schematic
    devices, capacitors = [], []
    for name, instance in instances.items():
        if instance.model == CAPACITOR_MODEL:
            check_instance(instance, {"w": loaded.cc_w_um * 1e-6, "l": loaded.cc_l_um * 1e-6, "m": 1}, netlist_path)
            area = drawing.cells.get(name)
            if area is None:
                raise AreaError(f"{drawing.path}: capacitor {name} of the schematic has no cell {name} in {drawing.cell}")
            if area.plate == 0:
                raise AreaError(f"{drawing.path}: cell {name} holds no MIM plate")
            owned.add(name)
            capacitors.append(CapacitorRow(name, round(loaded.cc_w_um * loaded.cc_l_um, 6), um2(area.plate * area.placements),
                                           loaded.cc_w_um, loaded.cc_l_um, area.placements))
            continue
        try:
            group = loaded.device(name)
        except KeyError:
            raise AreaError(f"{netlist_path}: {name} ({instance.model}) is in no device group of {loaded.path}") from None
        if instance.model != group.model:
            raise AreaError(f"{netlist_path}: {name} is a {instance.model}, the sizing file gives {group.model}")
        check_instance(instance, {"w": group.w_um * 1e-6, "l": group.l_um * 1e-6, "ng": group.fingers, "m": 1}, netlist_path)
        mine = {cell: area for cell, area in drawing.cells.items()
                if (match := UNIT.fullmatch(cell)) and match["device"] == name}
        if not mine:
            raise AreaError(f"{drawing.path}: {name} of the schematic has no unit subcell {name}_u<n> in {drawing.cell}")
        for cell, area in mine.items():
            if area.gate == 0:
                raise AreaError(f"{drawing.path}: unit subcell {cell} holds no gate (Activ AND GatPoly)")
        owned.update(mine)
        devices.append(DeviceRow(
            name, round(group.w_um * group.l_um, 6), um2(sum(a.gate * a.placements for a in mine.values())),
            model=group.model, fingers=group.fingers, units=group.units, finger_width_um=group.finger_width_um,
            length_um=group.l_um, drawn_fingers=sum(a.fingers * a.placements for a in mine.values()),
            drawn_units=sum(a.placements for a in mine.values())))

    # Dummies of each group
    predicted, outline, width = spec.block.layout_estimates(loaded, spec)
    drawn = {}
    for cell, area in drawing.cells.items():
        match = DUMMY.fullmatch(cell)
        if not match:
            continue
        if match["group"] not in loaded.groups:
            raise AreaError(f"{drawing.path}: dummy subcell {cell} belongs to no device group of {loaded.path}")
        owned.add(cell)
        drawn[match["group"]] = area
    dummies = []
    for group in [g for g in loaded.groups if g in predicted or g in drawn]:
        count, area = predicted.get(group, (0.0, 0.0))
        found = drawn.get(group, CellArea(0, 0, 0, 0))
        dummies.append(DummyRow(group, area, um2(found.gate * found.placements), count, found.placements))

    # Gate or plate in no owned cell
    for cell, area in drawing.cells.items():
        if cell in owned:
            continue
        if UNIT.fullmatch(cell):
            raise AreaError(f"{drawing.path}: unit subcell {cell} belongs to no device of the schematic")
        if area.gate or area.plate:
            what = "gate" if area.gate else "MIM plate"
            raise AreaError(f"{drawing.path}: cell {cell} holds a {what} and is neither a unit subcell, "
                            f"a dummy nor a capacitor of the schematic")
    counted = sum(drawing.cells[c].gate * drawing.cells[c].placements for c in owned)
    if counted != drawing.gate:
        raise AreaError(f"{drawing.path}: the flat gate area of {drawing.cell} is {um2(drawing.gate):.4f} um2, "
                        f"its unit subcells hold {um2(counted):.4f} um2 (gates drawn outside them, or cells overlapping)")
    plates = sum(drawing.cells[c].plate * drawing.cells[c].placements for c in owned)
    if plates != drawing.plate:
        raise AreaError(f"{drawing.path}: the flat MIM area of {drawing.cell} is {um2(drawing.plate):.4f} um2, "
                        f"its capacitor cells hold {um2(plates):.4f} um2")

    return Report(drawing.cell, sources, devices, dummies, capacitors, outline, width, drawing.box, drawing.extent)


def build(block, sizing_path, netlist_path, gds_path, spec_path, progress=print):
    progress(f"area: reading sizing {sizing_path}")
    loaded = sizing.load(sizing_path)
    if loaded.cell != block:
        raise AreaError(f"{sizing_path}: sizes cell {loaded.cell}, not {block}")
    progress(f"area: reading the sizing tool's input {spec_path}")
    spec = optimize.load_spec(spec_path)
    if not hasattr(spec.block, "layout_estimates"):
        raise AreaError(f"{spec_path}: the block module {spec.block.NAME} has no layout_estimates, so no outline can be predicted")
    progress(f"area: reading netlist {netlist_path}")
    instances = read_netlist(netlist_path, block)
    progress(f"area: reading layout {gds_path}, cell {block}")
    drawing = read_layout(gds_path, block, layer_table())
    progress(f"area: comparing {len(instances)} devices of the schematic with {len(drawing.cells)} subcells")
    sources = {"sizing": str(sizing_path), "spec": str(spec_path), "netlist": str(netlist_path), "gds": str(gds_path)}
    return compare(loaded, instances, drawing, spec, sources, netlist_path)


# Output

def percent(value):
    return f"{round(100 * value, 2) + 0.0:+.2f}"


def table(header, rows):
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    lines = ["  ".join(str(item).ljust(width) if index == 0 else str(item).rjust(width)
                       for index, (item, width) in enumerate(zip(line, widths))) for line in [header] + rows]
    return lines[:1] + ["  ".join("-" * width for width in widths)] + lines[1:]


def text(report):
    lines = [f"Area of {report.cell}: sizing {report.sources['sizing']}, netlist {report.sources['netlist']}, "
             f"layout {report.sources['gds']}", ""]
    lines += table(
        ("device", "model", "fingers", "units", "finger W um", "L um", "predicted um2", "drawn um2",
         "drawn fingers", "drawn units", "error %", "grid um2", "within grid"),
        [(r.name, r.model, r.fingers, r.units, f"{r.finger_width_um:.3f}", f"{r.length_um:.3f}",
          f"{r.predicted_um2:.4f}", f"{r.drawn_um2:.4f}", r.drawn_fingers, r.drawn_units, percent(r.error),
          f"{r.tolerance_um2:.3f}", "no" if r.beyond_grid else "yes") for r in report.devices])
    lines.append("")
    lines += table(("dummy group", "predicted count", "drawn count", "predicted um2", "drawn um2", "error %"),
                   [(r.name, f"{r.predicted_count:g}", r.drawn_count, f"{r.predicted_um2:.4f}", f"{r.drawn_um2:.4f}",
                     percent(r.error) if r.predicted_um2 else "-") for r in report.dummies])
    lines.append("")
    lines += table(("capacitor", "W um", "L um", "placements", "predicted um2", "drawn um2", "error %"),
                   [(r.name, f"{r.width_um:.3f}", f"{r.length_um:.3f}", r.placements, f"{r.predicted_um2:.4f}",
                     f"{r.drawn_um2:.4f}", percent(r.error)) for r in report.capacitors])
    lines.append("")
    lines += table(("total", "predicted um2", "drawn um2", "error %"),
                   [(r.name, f"{r.predicted_um2:.2f}", f"{r.drawn_um2:.2f}", percent(r.error))
                    for r in report.totals().values()])
    lines.append("")
    box_width, box_height = report.box[2] - report.box[0], report.box[3] - report.box[1]
    extent_width, extent_height = report.extent[2] - report.extent[0], report.extent[3] - report.extent[1]
    predicted_height = report.outline_um2 / report.outline_width_um
    fill = report.fill
    lines += table(("outline", "width um", "height um", "area um2", "fill %"), [
        ("predicted (sizing tool)", f"{report.outline_width_um:.3f}", f"{predicted_height:.3f}",
         f"{report.outline_um2:.1f}", f"{100 * fill[0]:.1f}"),
        ("drawn, Magic cell box", f"{box_width:.3f}", f"{box_height:.3f}", f"{report.box_um2:.1f}", f"{100 * fill[1]:.1f}"),
        ("drawn, GDS extent", f"{extent_width:.3f}", f"{extent_height:.3f}", f"{extent_width * extent_height:.1f}", "")])
    lines.append("")
    errors = [r.error for r in report.devices]
    chosen = worst(report.devices)
    lines.append(f"area: device error {percent(min(errors))} % to {percent(max(errors))} %, "
                 f"worst {chosen.name} at {percent(chosen.error)} %")
    lines.append(f"area: outline estimate {percent(report.outline_error)} % against the Magic cell box")
    lines.append(f"area: fill {100 * fill[1]:.1f} % of the cell box is gate and capacitor (predicted {100 * fill[0]:.1f} %)")
    beyond = [r.name for r in report.devices if r.beyond_grid]
    lines.append(f"area: devices beyond the drawing grid: {', '.join(beyond) if beyond else 'none'}")
    return "\n".join(lines) + "\n"


def data(report):
    def rows(items, extra=()):
        found = []
        for row in items:
            entry = asdict(row)
            entry["error"] = row.error if row.predicted_um2 else None
            for name in extra:
                entry[name] = getattr(row, name)
            found.append(entry)
        return found

    chosen = worst(report.devices)
    return {
        "cell": report.cell,
        "sources": report.sources,
        "grid_um": GRID_UM,
        "devices": rows(report.devices, ("tolerance_um2", "beyond_grid")),
        "dummies": rows(report.dummies),
        "capacitors": rows(report.capacitors),
        "totals": {name: {"predicted_um2": r.predicted_um2, "drawn_um2": r.drawn_um2, "error": r.error}
                   for name, r in report.totals().items()},
        "outline": {"predicted_um2": report.outline_um2, "predicted_width_um": report.outline_width_um,
                    "box_um": list(report.box), "box_um2": report.box_um2, "extent_um": list(report.extent),
                    "error": report.outline_error},
        "fill": {"predicted": report.fill[0], "drawn": report.fill[1]},
        "worst_device": {"name": chosen.name, "error": chosen.error},
        "beyond_grid": [r.name for r in report.devices if r.beyond_grid],
    }
