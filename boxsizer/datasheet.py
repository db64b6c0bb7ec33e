# Datasheet of a block from a signoff run

import csv
import json
import math
import re
import time
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import numpy as np
from matplotlib import ticker

from . import blocks, plot

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
VERDICTS = ("PASS", "OPEN", "FAIL")
CURVE_TOLERANCE = 0.01
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

class DatasheetError(RuntimeError):
    """An input of the datasheet that is missing, garbled or disagrees with the specification."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    at: dict = field(default_factory=dict)
    samples: int = 0

    @property
    def label(self):
        return self.about or self.name

    @property
    def limit_text(self):
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(words) or "no limit"


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = ""
    vicm: float = None
    crossing: bool = False


@dataclass
class Entry:
    """One row of signoff's spec table, kept as printed."""

    row: Row
    worst: str
    where: str
    least: str
    greatest: str
    status: str

    @property
    def measured(self):
        return not self.status.startswith("not measured")


@dataclass
class Run:
    folder: Path
    version: str
    verdict: str
    written: str
    layout: str
    entries: list
    values: dict
    size: str


def margin(row, worst):
    """Distance of the printed worst value inside its limit, negative outside, or None without a limit."""
    value = Decimal(worst)
    sides = [value - Decimal(repr(row.min))] if row.min is not None else []
    sides += [Decimal(repr(row.max)) - value] if row.max is not None else []
    return min(sides) if sides else None


def number(text, where):
    if not NUMBER.fullmatch(text.strip()):
        raise DatasheetError(f"{where}: '{text}' is no number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def capacitance(text):
    match = re.fullmatch(r"(\d+\.?\d*)(meg|[fpnumk])?", text.lower())
    if not match:
        raise DatasheetError(f"the load '{text}' is no capacitance")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def with_unit(text, unit):
    """A SPICE value such as 10u or 5p written as 10 uA or 5 pF."""
    match = re.fullmatch(r"(\d+\.?\d*)(meg|[fpnumk])?", text.lower())
    if not match:
        raise DatasheetError(f"'{text}' is no SPICE value")
    return f"{match[1]} {'M' if match[2] == 'meg' else match[2] or ''}{unit}"


# Specification

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_spec(config):
    """Rows and corners of a signoff configuration and of the file that it includes."""
    top = read_toml(config)
    source = top.get("include", config)
    parts = [(read_toml(top["include"]), False)] if "include" in top else []
    parts.append((top, True))
    rows, corners = [], []
    for part, own in parts:
        for entry in part.get("spec", []):
            known = {name: entry[name] for name in Row.__dataclass_fields__ if name in entry}
            rows.append(Row(**known))
        for entry in part.get("corner", []):
            corners.append(Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], entry.get("cap", ""),
                                  entry.get("params", {}).get("vicm"), own and "include" in top))
    if not rows:
        raise DatasheetError(f"{config} and what it includes hold no [[spec]] row")
    cells = [entry.get("name") for entry in top.get("cell", [])]
    if len(cells) != 1 or not isinstance(cells[0], str):
        raise DatasheetError(f"{config} must name exactly one [[cell]], not {cells}")
    return rows, corners, source, cells[0]


# Signoff's spec table

def split_cells(line):
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def read_table(path, rows):
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; signoff writes it in every run that reaches the spec check")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0] != HEADER or lines[1] != "|---" * 8 + "|":
        raise DatasheetError(f"{path}: the first two lines are not the header of signoff's spec table")
    by_label = {row.label: row for row in rows}
    entries = {}
    for number_of_line, line in enumerate(lines[2:], start=3):
        where = f"{path} line {number_of_line}"
        cells = split_cells(line)
        if len(cells) != 8:
            raise DatasheetError(f"{where}: {len(cells)} cells where the table has 8")
        label, limit, worst, unit, place, least, greatest, status = cells
        row = by_label.get(label)
        if row is None:
            raise DatasheetError(f"{where}: the row '{label}' is not in the specification")
        if row.name in entries:
            raise DatasheetError(f"{where}: row {row.name} appears twice")
        where = f"{path}, row {row.name}"
        entries[row.name] = Entry(row, worst, place, least, greatest, status)
        check_entry(entries[row.name], limit, unit, where)
    missing = [row.name for row in rows if row.name not in entries]
    if missing:
        raise DatasheetError(f"{path} has no row for {', '.join(missing)}")
    return [entries[row.name] for row in rows]


def check_entry(entry, limit, unit, where):
    row = entry.row
    if limit != row.limit_text:
        raise DatasheetError(f"{where}: the limit '{limit}' differs from the specification's '{row.limit_text}'")
    if unit != row.unit:
        raise DatasheetError(f"{where}: the unit '{unit}' differs from the specification's '{row.unit}'")

    # Check the status against the row's kind
    match = STATUS.fullmatch(entry.status)
    if not match:
        raise DatasheetError(f"{where}: unknown status '{entry.status}'")
    word, schematic, stretch = match.groups()
    if bool(stretch) != row.stretch:
        raise DatasheetError(f"{where}: the status '{entry.status}' does not fit a {'stretch' if row.stretch else 'binding'} row")
    if word in ("met", "missed") and row.limit_text == "no limit" or word == "measured" and row.limit_text != "no limit":
        raise DatasheetError(f"{where}: the status '{entry.status}' does not fit the limit '{limit}'")
    if word == "not measured" and schematic:
        raise DatasheetError(f"{where}: unknown status '{entry.status}'")

    # Check the figures
    figures = (entry.worst, entry.where, entry.least, entry.greatest)
    if word == "not measured":
        if any(figures):
            raise DatasheetError(f"{where}: a row not measured gives figures")
        return
    for name, text in (("worst", entry.worst), ("least", entry.least), ("greatest", entry.greatest)):
        number(text, f"{where}, {name}")
    if not entry.where:
        raise DatasheetError(f"{where}: the worst value has no place")
    inside = margin(row, entry.worst)
    if word in ("met", "missed") and (inside >= 0) != (word == "met"):
        raise DatasheetError(f"{where}: the worst value {entry.worst} is not {word} against '{limit}'")


# Signoff's report

def read_report(path, entries, cell):
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; run signoff run first")
    try:
        report = json.loads(path.read_text())
        verdict, version, name = report["verdict"], report["version"], report["name"]
        checks, figures, inputs = report["checks"], report["figures"], report["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no report of signoff ({error})") from None
    if name != cell:
        raise DatasheetError(f"{path}: the report is of {name}, not {cell}")
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path}: the verdict {verdict} is not of a whole run")
    if "spec" not in checks:
        raise DatasheetError(f"{path}: the run has no spec check")
    items = {item.get("name"): item for item in checks["spec"].get("items", [])}

    # Hold every binding row's item and every figure to the table
    for entry in entries:
        row = entry.row
        figure = figures.get(f"spec.{row.name}")
        if entry.measured:
            if not isinstance(figure, (int, float)) or isinstance(figure, bool) or not math.isfinite(figure):
                raise DatasheetError(f"{path}: row {row.name} has no usable figure spec.{row.name} ({figure!r})")
            if float(f"{figure:.5g}") != float(entry.worst):
                raise DatasheetError(f"{path}: row {row.name} reads {figure:.7g}, where the spec table gives {entry.worst}")
        elif figure is not None:
            raise DatasheetError(f"{path}: row {row.name} has a figure, but the spec table says it was not measured")
        if row.stretch:
            continue
        item = items.get(row.name)
        if item is None:
            raise DatasheetError(f"{path}: the spec check has no item for row {row.name}")
        if item.get("status") not in ("pass", "fail"):
            raise DatasheetError(f"{path}: row {row.name} has the unknown status '{item.get('status')}'")
        if (item["status"] == "pass") != (entry.status == "met"):
            raise DatasheetError(f"{path}: row {row.name} is {item['status']}, but the spec table says {entry.status}")

    # Take the outline of the layout from the lef check, where it ran
    size = ""
    for item in checks.get("lef", {}).get("items", []):
        if item.get("name") == f"{cell}/size" and item.get("status") == "pass":
            match = re.fullmatch(r"(\d+\.?\d*) by (\d+\.?\d*) um", item.get("text", ""))
            if not match:
                raise DatasheetError(f"{path}: the LEF size '{item.get('text')}' is not 'W by H um'")
            size = f"{match[1]} by {match[2]} um"
    layout = inputs.get(f"build/{cell}/{cell}.gds", "")
    written = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(path.stat().st_mtime))
    return version, verdict, written, layout, size


def read_values(path, entries, corners):
    """Values of every row as [(value, corner, where)], held to the least and greatest of the table."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    by_name = {entry.row.name: entry for entry in entries}
    names = {corner.name for corner in corners}
    values = {name: [] for name in by_name}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != VALUES_HEADER:
            raise DatasheetError(f"{path}: the first line is not '{','.join(VALUES_HEADER)}'")
        for line in reader:
            where = f"{path} line {reader.line_num}"
            if len(line) != len(VALUES_HEADER):
                raise DatasheetError(f"{where}: {len(line)} fields where there are {len(VALUES_HEADER)}")
            name, place, text, unit, netlist = line
            if name not in by_name:
                raise DatasheetError(f"{where}: the row '{name}' is not in the specification")
            row = by_name[name].row
            value = number(text, f"{where}, row {name}")
            if unit != row.unit or netlist not in ("layout", "schematic"):
                raise DatasheetError(f"{where}, row {name}: unit '{unit}' or netlist '{netlist}' is wrong")
            corner = ""
            if row.figure.rpartition(".")[2] not in ("area_um2", "width_um", "height_um"):
                corner = place.replace(",", " ").split()[0] if place.strip() else ""
                if corner not in names:
                    raise DatasheetError(f"{where}, row {name}: unknown corner in '{place}'")
            values[name].append((value, corner, place))

    # Compare the spread with the table
    for name, entry in by_name.items():
        found = [value for value, _, _ in values[name]]
        if not entry.measured:
            if found:
                raise DatasheetError(f"{path}: row {name} has values, but the spec table says it was not measured")
            continue
        if not found:
            raise DatasheetError(f"{path} has no value of row {name}")
        if float(f"{min(found):.5g}") != float(entry.least) or float(f"{max(found):.5g}") != float(entry.greatest):
            raise DatasheetError(f"{path}: row {name} spans {min(found):.5g} to {max(found):.5g}, "
                                 f"where the spec table gives {entry.least} to {entry.greatest}")
    return values


def read_run(folder, rows, corners, cell):
    folder = Path(folder)
    if not (folder / "report.json").is_file():
        raise DatasheetError(f"{folder / 'report.json'} does not exist; run signoff run first")
    entries = read_table(folder / "spec" / "table.md", rows)
    version, verdict, written, layout, size = read_report(folder / "report.json", entries, cell)
    values = read_values(folder / "spec" / "values.csv", entries, corners)
    return Run(folder, version, verdict, written, layout, entries, values, size)


# Bench outputs in the run folders

def printed(path, name):
    """The one value that a bench printed as 'name = number' in its run log."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    found = re.findall(rf"^{name} = (\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {name} is printed {len(found)} times")
    return number(found[0], f"{path}, {name}")


def read_curve(path):
    """Frequency, gain in dB and phase in degrees from the ac bench's wrdata file."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; the ac bench writes it into its run folder")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "gain_mag_db", "phase_deg"]:
        raise DatasheetError(f"{path}: the first line is not 'frequency gain_mag_db phase_deg'")
    columns = []
    for index, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 3:
            raise DatasheetError(f"{path} line {index}: {len(words)} fields where there are 3")
        columns.append([number(word, f"{path} line {index}") for word in words])
    curve = np.array(columns)
    if len(curve) < 10 or np.any(np.diff(curve[:, 0]) <= 0) or curve[0, 0] <= 0:
        raise DatasheetError(f"{path}: the frequencies are too few or do not rise")
    return curve


def unity_hz(curve):
    """Frequency where the gain first falls through 0 dB, interpolated in log frequency."""
    frequency, gain = curve[:, 0], curve[:, 1]
    crossing = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if not len(crossing):
        return None
    index = crossing[0]
    share = gain[index] / (gain[index] - gain[index + 1])
    return 10 ** (math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index]))


def check_curve(curve, path, expected_mhz):
    """Fail unless the curve crosses unity within CURVE_TOLERANCE of the run's own GBW."""
    found = unity_hz(curve)
    if found is None:
        raise DatasheetError(f"{path}: the gain never falls through 0 dB")
    if abs(found / 1e6 / expected_mhz - 1) > CURVE_TOLERANCE:
        raise DatasheetError(f"{path}: the curve crosses unity at {found / 1e6:.4g} MHz, where the run measured "
                             f"{expected_mhz:.5g} MHz, so it is not of this run's design")
    return found


# Plots

def corner_colors(corners):
    if len(corners) > len(plot.SERIES):
        raise DatasheetError(f"{len(corners)} corners are more than the {len(plot.SERIES)} colours of a chart")
    return {corner.name: color for corner, color in zip(corners, plot.SERIES)}


def span(values, limit=None):
    found = list(values) + ([limit] if limit is not None else [])
    low, high = min(found), max(found)
    pad = (high - low) * 0.08 or abs(high) * 0.05 or 1.0
    return low - pad, high + pad


def load_pf(place):
    match = re.search(r"cload=(\S+)", place)
    if not match:
        raise DatasheetError(f"'{place}' names no load")
    return capacitance(match[1]) * 1e12


@plot.chart
def plot_loads(series, corners, run_name):
    """gain_db and pm_deg against the load, a line for each corner; series holds (title, row, {(corner, pF): value})."""
    colors = corner_colors(corners)
    sheet = plot.figure(900, 720, "Open-loop gain and phase margin against the load on each output", run_name)
    loads = sorted({load for _, _, data in series for _, load in data})
    for top, (title, row, data) in zip((70, 400), series):
        frame = plot.axes(sheet, (110, top, 680, top + 250), "load on each output (pF)", title)
        frame.set_xlim(loads[0] - 2, loads[-1] + 2)
        frame.set_xticks(loads)
        frame.set_ylim(*span(data.values(), row.min))
        plot.limit(frame, row.min, f"{row.name} at least {row.min:g}")
        for corner in corners:
            points = sorted((load, value) for (where, load), value in data.items() if where == corner.name)
            frame.plot([load for load, _ in points], [value for _, value in points], color=colors[corner.name],
                       marker="s", markersize=3, linewidth=1.5, label=corner.name)
    plot.legend(sheet.axes[0])
    return plot.png(sheet)


@plot.chart
def plot_curves(curves, run_name):
    """Open-loop gain and phase against frequency at tt for each load."""
    sheet = plot.figure(900, 720, "Open-loop differential gain and phase at tt", run_name)
    low = min(curve[0, 0] for curve in curves.values())
    high = max(curve[-1, 0] for curve in curves.values())
    colors = dict(zip(curves, plot.SERIES))
    for top, column, name in ((70, 1, "gain (dB)"), (400, 2, "phase (deg)")):
        frame = plot.axes(sheet, (110, top, 680, top + 250), "frequency (Hz)", name)
        frame.set_xscale("log")
        frame.set_xlim(low, high)
        frame.xaxis.set_major_locator(ticker.LogLocator(numticks=12))
        frame.xaxis.set_major_formatter(ticker.EngFormatter(sep=""))
        frame.set_ylim(*span(np.concatenate([curve[:, column] for curve in curves.values()])))
        if column == 1:
            frame.axhline(0, color="black", linewidth=0.8)
        for load, curve in curves.items():
            frame.plot(curve[:, 0], curve[:, column], color=colors[load], linewidth=1.5, label=f"tt, {with_unit(load, 'F')}")
    plot.legend(sheet.axes[0])
    return plot.png(sheet)


@plot.chart
def plot_row(entry, values, corners, run_name):
    """Every value of a row at each corner, with its limit."""
    row = entry.row
    names = [corner.name for corner in corners if any(corner.name == where for _, where, _ in values)]
    title = f"{row.name} at each corner" + (f", {row.samples} samples each" if row.samples else "")
    sheet = plot.figure(900, 520, title, run_name)
    limits = [bar for bar in (row.min, row.max) if bar is not None]
    label = f"{row.name} ({row.unit or 'dimensionless'})"
    frame = plot.axes(sheet, (110, 70, 860, 330), "corner", label)
    frame.set_xlim(-0.6, len(names) - 0.4)
    frame.set_xticks(range(len(names)), names, rotation=90)
    frame.set_ylim(*span([value for value, _, _ in values] + limits))
    for word, bar in (("least", row.min), ("most", row.max)):
        if bar is not None:
            plot.limit(frame, bar, f"at {word} {bar:g}")
    for index, name in enumerate(names):
        found = [value for value, where, _ in values if where == name]
        frame.plot([index] * len(found), found, linestyle="none", marker="s", markersize=5, color=plot.SERIES[0])
    return plot.png(sheet)


# Document

def fmt(value):
    return format(value, "f") if isinstance(value, Decimal) else f"{value:g}"


def load_range(rows):
    loads = sorted({load for row in rows for load in np.atleast_1d(row.at.get("cload", [])).tolist()}, key=capacitance)
    return loads


def bias_current(folder):
    deck = folder / "spec" / "op" / "tt" / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"{deck} does not exist; the op bench writes it at tt")
    match = re.search(r"^IBIAS\s+ibias\s+0\s+(\S+)\s*$", deck.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{deck}: no source IBIAS from ibias to 0")
    return match[1]


def build(run_folder, config, curve_folder=None, plots_prefix="datasheet"):
    """The datasheet as markdown, and its plots as {file name: PNG bytes}."""
    run_folder = Path(run_folder)
    curve_folder = Path(curve_folder) if curve_folder else run_folder
    rows, corners, source, cell = load_spec(config)
    try:
        topology = blocks.topology(cell, parts=blocks.DATASHEET_PARTS)
    except blocks.BlockError as error:
        raise DatasheetError(f"{config}: {error}") from None
    run = read_run(run_folder, rows, corners, cell)
    gain_row, margin_row = topology.GAIN_ROW, topology.MARGIN_ROW
    entries = {entry.row.name: entry for entry in run.entries}
    run_name = f"signoff run {run_folder}, {run.verdict}, {run.written}"
    plots, lines = {}, []

    # Title and origin
    lines += [f"# {cell} datasheet", "", topology.DESCRIPTION, ""]
    origin = (f"This datasheet is generated by `boxsizer datasheet` from the specification in {source} and the "
              f"signoff run in {run_folder}. The run was made by signoff {run.version}, ended in SIGNOFF "
              f"{run.verdict}, and wrote its report on {run.written}")
    origin += f" for the layout whose GDS has the SHA-256 {run.layout[:16]}." if run.layout else "."
    if curve_folder != run_folder:
        origin += (f" The frequency curves come from the ac bench run at tt in {curve_folder} on the same layout, "
                   "which is checked against the unity-gain frequency of the run.")
    lines += [origin + " Edit the generator, not this file.", ""]

    # Pins
    lines += ["## Pins", "", "| pin | direction | description |", "|---|---|---|"]
    lines += [f"| {name} | {direction} | {about} |" for name, direction, about in topology.PORTS]
    lines.append("")

    # Operating conditions
    loads = load_range(rows)
    spec_corners = [corner for corner in corners if not corner.crossing]
    vdds = [corner.vdd for corner in corners]
    temps = [corner.temp for corner in corners]
    vicm = {corner.vicm for corner in corners}
    lines += ["## Operating conditions", ""]
    lines += [f"The supply runs from {min(vdds):g} V to {max(vdds):g} V and the junction temperature from "
              f"{min(temps):g} C to {max(temps):g} C. The input common mode is "
              + " or ".join(f"{value:g} V" for value in sorted(vicm)) + f", and each output drives a load from "
              f"{with_unit(loads[0], 'F')} to {with_unit(loads[-1], 'F')} to ground. The benches draw "
              f"{with_unit(bias_current(run_folder), 'A')} out of IBIAS.", ""]
    lines += [f"Every row is held to the {len(spec_corners)} corners of the specification. The signoff run adds "
              f"{len(corners) - len(spec_corners)} crossings, and every row without a corner list of its own "
              "is held to them too. The mismatch rows run at the corners that they name.", ""]
    lines += ["| corner | process | VDD (V) | temperature (C) | MIM capacitors | vicm (V) | from |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {corner.cap or 'typical'} "
                     f"| {'' if corner.vicm is None else f'{corner.vicm:g}'} | {'crossing' if corner.crossing else 'specification'} |")
    lines.append("")

    # Rows
    lines += ["## Performance", "",
              "Worst value, place and status are those of signoff's spec table. The margin is the distance of the "
              "worst value inside its limit, and is negative for a missed row.", ""]
    for title, stretch in (("Binding rows", False), ("Stretch rows", True)):
        lines += [f"### {title}", "", "| row | description | limit | worst | unit | where | status | margin |",
                  "|---|---|---|---|---|---|---|---|"]
        for entry in run.entries:
            row = entry.row
            if row.stretch != stretch:
                continue
            inside = margin(row, entry.worst) if entry.measured else None
            worst = entry.worst if entry.measured else "not measured"
            lines.append(f"| {row.name} | {row.about} | {row.limit_text} | {worst} | {row.unit} | {entry.where} "
                         f"| {entry.status} | {'' if inside is None else fmt(inside)} |")
        lines.append("")

    # Area
    area = entries["area"]
    lines += ["## Area", ""]
    if area.measured:
        text = f"The bounding box of the layout, guard ring included, is {area.worst} {area.row.unit}"
        text += f" ({run.size})" if run.size else ""
        text += f" against {area.row.limit_text} {area.row.unit}, so the area row is {area.status}."
    else:
        text = "The area was not measured in this run."
    if not run.size:
        text += " The run gives no passed LEF size."
    lines += [text, ""]

    # Plots over the loads
    lines += ["## Plots", "", f"The plots are drawn from the signoff run in {run_folder} ({run.verdict}, {run.written})"
              + (f", and the frequency curves from the ac runs in {curve_folder}." if curve_folder != run_folder else ".")
              + " Each plot names its source in its second line.", ""]
    lines += ["### Gain and phase margin over the loads", ""]
    if entries[margin_row].measured and entries[gain_row].measured:
        margins = {(corner, load_pf(place)): value for value, corner, place in run.values[margin_row]}
        gains = {}
        for _, corner, place in run.values[margin_row]:
            folder = run_folder / "spec" / "ac" / place.replace(" ", "_").replace("=", "_")
            gains[(corner, load_pf(place))] = printed(folder / "run.log", "gain_db")

        # Hold the logs to the gain row
        for value, corner, place in run.values[gain_row]:
            logged = gains.get((corner, load_pf(place)))
            if logged is None or abs(logged - value) > 1e-4 * abs(value):
                raise DatasheetError(f"{run_folder}: the ac run log at {place} gives gain_db {logged}, "
                                     f"where values.csv gives {gain_row} {value}")
        series = [("gain_db (dB)", entries[gain_row].row, gains), ("pm_deg (deg)", entries[margin_row].row, margins)]
        plots["gain_phase_loads.png"] = plot_loads(series, corners, run_name)
        lines += ["The phase margin is the phase_margin row of values.csv. The gain at the loads other than "
                  f"{with_unit(entries[gain_row].row.at.get('cload'), 'F')} is no row of the specification, so it is read from the "
                  "log of each ac run. The logs are checked against dc_gain where that row has values.", "",
                  f"![gain_db and pm_deg against the load]({plots_prefix}/gain_phase_loads.png)", ""]
    else:
        lines += [f"{gain_row} or {margin_row} was not measured in this run, so this plot is not drawn.", ""]

    # Frequency curves
    lines += ["### Open-loop gain and phase", ""]
    gbw_values = {place: value for name in topology.UNITY_ROWS.values() for value, _, place in run.values.get(name, [])}
    curves, crossings = {}, []
    for load in topology.UNITY_ROWS:
        place = f"tt cload={load}"
        if place not in gbw_values:
            lines += [f"The run measured no GBW at {place}, so its curve is not drawn.", ""]
            continue
        path = curve_folder / "spec" / "ac" / f"tt_cload_{load}" / "ac_curve.txt"
        curves[load] = read_curve(path)
        crossings.append(f"{check_curve(curves[load], path, gbw_values[place]) / 1e6:.4g} MHz at {with_unit(load, 'F')}")
    if curves:
        plots["open_loop_tt.png"] = plot_curves(curves, run_name if curve_folder == run_folder else f"signoff sim {curve_folder}")
        lines += [f"The curves are read at the block's own input pins and cross unity at {' and '.join(crossings)}.", "",
                  f"![open-loop gain and phase at tt]({plots_prefix}/open_loop_tt.png)", ""]

    # Binding rows over the corners
    lines += ["### Binding rows at each corner", ""]
    for entry in run.entries:
        row = entry.row
        if row.stretch:
            continue
        if not entry.measured:
            lines += [f"{row.name} was not measured in this run.", ""]
            continue
        values = run.values[row.name]
        if not any(corner for _, corner, _ in values):
            lines += [f"{row.name} has one value, {entry.worst} {row.unit} ({entry.where}), and no corner.", ""]
            continue
        plots[f"{row.name}.png"] = plot_row(entry, values, corners, run_name)
        lines += [f"![{row.name} at each corner]({plots_prefix}/{row.name}.png)", ""]
    return "\n".join(lines).rstrip() + "\n", plots
