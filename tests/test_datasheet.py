# Datasheet generator

import csv
import json
import math
import re
import shutil
from decimal import Decimal
from pathlib import Path

import matplotlib.colors
import matplotlib.image
import numpy as np
import pytest

from boxsizer import cli, datasheet, ngspice, plot

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "pcf_ota.toml"
COMMITTED = ROOT / "doc" / "pcf_ota_datasheet.md"
AC_BENCH = ROOT / "benches" / "pcf_ota" / "ac.sp"
MACROMODEL = ROOT / "tests" / "cases" / "macromodel" / "pcf_ota.sp"
SMALL_RUN = ROOT / "tests" / "cases" / "datasheet" / "run"
SMALL_CONFIG = ROOT / "tests" / "cases" / "datasheet" / "pcf_ota.toml"


def spec():
    rows, corners, _, _ = datasheet.load_spec(CONFIG)
    return {row.name: row for row in rows}, corners


def sample_values(rows, corners):
    """Values of every row as signoff would record them, all inside their limits."""
    names = [corner.name for corner in corners]
    mc_corners = names[:5]
    values = {}
    for name, row in rows.items():
        if name == "area":
            values[name] = [(10474.0, "the bounding box of pcf_ota")]
        elif name == "offset_sigma":
            values[name] = [(0.91, "tt, sigma of 3 samples")]
        elif row.samples:
            start = {"mc_gain": 74.0}.get(name, 0.0)
            values[name] = [(start + 0.25 * index * bool(start), f"{corner} sample {sample}")
                            for index, corner in enumerate(mc_corners) for sample in (1, 2, 3)]
        elif name == "phase_margin":
            values[name] = [(58.0 + 0.5 * index + 0.1 * load, f"{corner} cload={load}p")
                            for index, corner in enumerate(names) for load in (5, 10, 20, 30, 50)]
        else:
            base = {"dc_gain": 76.0, "gbw": 30.0, "gbw_50p": 8.0, "supply_current": 350.0, "psrr_at_gbw": 35.0,
                    "cmrr_dc": 171.0, "noise_1meg": 7.0}.get(name, 10.0)
            load = row.at.get("cload")
            values[name] = [(base + 0.125 * index, f"{corner} cload={load}" if load else corner)
                            for index, corner in enumerate(names)]
    return values


def write_run(folder, rows, corners, values, not_measured=()):
    """A run folder as signoff leaves it: report, spec table, values and the ac and op run folders."""
    spec_folder = folder / "spec"
    spec_folder.mkdir(parents=True)

    # Spec table and values, in signoff's own format
    lines = [datasheet.HEADER, "|---" * 8 + "|"]
    figures, items = {}, []
    with open(spec_folder / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(datasheet.VALUES_HEADER)
        for name, row in rows.items():
            found = [] if name in not_measured else values[name]
            table.writerows([name, where, value, row.unit, "layout"] for value, where in found)
            if found:
                worst = min(found, key=lambda pair: float(datasheet.margin(row, f"{pair[0]:.7g}") or 0))
                numbers = [value for value, _ in found]
                inside = datasheet.margin(row, f"{worst[0]:.5g}")
                status = "measured" if inside is None else "met" if inside >= 0 else "missed"
                cells = [f"{worst[0]:.5g}", row.unit, worst[1], f"{min(numbers):.5g}", f"{max(numbers):.5g}"]
                figures[f"spec.{name}"] = worst[0]
            else:
                status, cells = "not measured", ["", row.unit, "", "", ""]
            status += " (stretch)" * row.stretch
            lines.append("| " + " | ".join([row.about or row.name, row.limit_text, *cells, status]) + " |")
            if not row.stretch:
                items.append({"name": name, "status": "pass" if status == "met" else "fail", "text": ""})
    (spec_folder / "table.md").write_text("\n".join(lines) + "\n")

    # Report
    report = {"version": "1.6c", "name": "pcf_ota", "top": None, "verdict": "PASS", "release": False, "not_run": [],
              "figures": figures, "inputs": {"build/pcf_ota/pcf_ota.gds": "ab" * 32},
              "checks": {"spec": {"status": "pass", "items": items},
                         "lef": {"status": "pass", "items": [{"name": "pcf_ota/size", "status": "pass",
                                                              "text": "98.78 by 104.915 um"}]}}}
    (folder / "report.json").write_text(json.dumps(report, indent=1))

    # Bench run folders
    op = spec_folder / "op" / "tt"
    op.mkdir(parents=True)
    (op / "run.sp").write_text("* run at tt\nXDUT vdd 0 inp inn outp outn ibias pcf_ota\nIBIAS ibias 0 10u\n.end\n")
    gains = {where.split()[0]: value for value, where in values["dc_gain"]}
    for _, where in values["phase_margin"]:
        run = spec_folder / "ac" / where.replace(" ", "_").replace("=", "_")
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"gain_db = {gains[where.split()[0]]:.10e}\ngbw_mhz = 1\n")
    unity = {"5p": values["gbw"][0][0], "50p": values["gbw_50p"][0][0]}
    for load, mhz in unity.items():
        write_curve(spec_folder / "ac" / f"tt_cload_{load}" / "ac_curve.txt", mhz * 1e6, gains["tt"])


def write_curve(path, unity_hz, gain_db):
    """A single-pole curve of gain_db at DC that crosses unity at unity_hz."""
    frequency = np.logspace(0, 9, 901)
    a0 = 10 ** (gain_db / 20)
    pole = unity_hz / math.sqrt(a0**2 - 1)
    gain = a0 / (1 + 1j * frequency / pole)
    rows = [f" {f:.9e} {20 * math.log10(abs(g)):.9e} {math.degrees(np.angle(g)):.9e}" for f, g in zip(frequency, gain)]
    path.write_text(" frequency gain_mag_db phase_deg\n" + "\n".join(rows) + "\n")


@pytest.fixture
def run(tmp_path):
    rows, corners = spec()
    folder = tmp_path / "signoff" / "pcf_ota"
    write_run(folder, rows, corners, sample_values(rows, corners))
    return folder


def build(folder):
    return datasheet.build(folder, CONFIG)


def test_datasheet_has_every_row(run):
    print(f"building the datasheet from a made-up run in {run}")
    text, plots = build(run)
    rows, _ = spec()
    for name in rows:
        assert re.search(rf"^\| {name} \|", text, re.MULTILINE), name
    assert "generated by `boxsizer datasheet`" in text and f"signoff run in {run}" in text
    assert "| dc_gain | " in text and "| at least 70 | 76 | dB | tt cload=5p | met | 6 |" in text
    for name, data in plots.items():
        assert data.startswith(b"\x89PNG") and f"datasheet/{name}" in text
    print(f"{len(rows)} rows and {len(plots)} plots")


def test_missing_report_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match=r"report\.json does not exist"):
        build(run)


@pytest.mark.parametrize("name", ["gbw", "noise_10k"])
def test_table_without_a_row_fails(run, name):
    rows, _ = spec()
    table = run / "spec" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith(f"| {rows[name].about} |")))
    with pytest.raises(datasheet.DatasheetError, match=rf"table\.md has no row for {name}"):
        build(run)


def test_report_without_a_row_fails(run):
    path = run / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "mc_gain"]
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match=r"report\.json: the spec check has no item for row mc_gain"):
        build(run)


def test_garbled_worst_fails(run):
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| at least 20 | 30 |", "| at least 20 | 3O |"))
    with pytest.raises(datasheet.DatasheetError, match=r"table\.md, row gbw, worst: '3O' is no number"):
        build(run)


def test_garbled_value_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("supply_current,tt,350.0,", "supply_current,tt,350.0.1,"))
    with pytest.raises(datasheet.DatasheetError, match=r"values\.csv line \d+, row supply_current: '350\.0\.1' is no number"):
        build(run)


def test_garbled_figure_fails(run):
    path = run / "report.json"
    report = json.loads(path.read_text())
    report["figures"]["spec.phase_margin"] = "58.5"
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match=r"report\.json: row phase_margin has no usable figure"):
        build(run)


def test_garbled_curve_fails(run):
    path = run / "spec" / "ac" / "tt_cload_5p" / "ac_curve.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=r"ac_curve\.txt line 101: .* is no number"):
        build(run)


@pytest.mark.parametrize("status", ["passed", "met (stretch)", "measured", "not measured on the schematic"])
def test_unknown_status_fails(run, status):
    table = run / "spec" / "table.md"
    table.write_text(re.sub(r"(\| at least 70 \|.*\| )met( \|)", rf"\g<1>{status}\g<2>", table.read_text(), count=1))
    with pytest.raises(datasheet.DatasheetError, match=r"table\.md, row dc_gain: (unknown status|the status)"):
        build(run)


def test_partial_run_fails(run):
    path = run / "report.json"
    report = json.loads(path.read_text())
    report["verdict"] = "PARTIAL"
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match=r"the verdict PARTIAL is not of a whole run"):
        build(run)


@pytest.mark.parametrize("name, worst, expected", [
    ("dc_gain", "70.001", "0.001"), ("dc_gain", "69.999", "-0.001"),
    ("supply_current", "399.99", "0.01"), ("supply_current", "400.01", "-0.01"),
    ("gbw_50p", "8.5", None),
])
def test_margin_sign(name, worst, expected):
    rows, _ = spec()
    found = datasheet.margin(rows[name], worst)
    print(f"{name}: worst {worst} against {rows[name].limit_text} gives margin {found}")
    assert found == (None if expected is None else Decimal(expected))


def test_missed_and_not_measured_rows_are_printed(tmp_path):
    rows, corners = spec()
    values = sample_values(rows, corners)
    values["gbw"][3] = (19.9, values["gbw"][3][1])
    values["supply_current"][7] = (400.5, values["supply_current"][7][1])
    folder = tmp_path / "run"
    write_run(folder, rows, corners, values, not_measured=("mc_unstable", "noise_10k"))
    text, plots = build(folder)
    print(text[text.index("### Binding rows"):text.index("## Area")])
    assert "| at least 20 | 19.9 | MHz | sf_hot cload=5p | missed | -0.1 |" in text
    assert "| at most 400 | 400.5 | uA | ss_hot_bcs | missed | -0.5 |" in text
    assert re.search(r"^\| mc_unstable \|.*\| not measured \|  \|  \| not measured \|  \|$", text, re.MULTILINE)
    assert re.search(r"^\| noise_10k \|.*\| not measured \|.*\| not measured \(stretch\) \|  \|$", text, re.MULTILINE)
    assert "mc_unstable was not measured in this run." in text and "mc_unstable.png" not in plots


def test_missed_row_against_its_own_status_fails(run):
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| at least 70 | 76 |", "| at least 70 | 69.9 |"))
    with pytest.raises(datasheet.DatasheetError, match=r"row dc_gain: the worst value 69\.9 is not met"):
        build(run)


def test_figure_and_table_must_agree(run):
    path = run / "report.json"
    report = json.loads(path.read_text())
    report["figures"]["spec.gbw"] = 30.5
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match=r"row gbw reads 30\.5, where the spec table gives 30"):
        build(run)


def test_missing_curve_fails(run):
    path = run / "spec" / "ac" / "tt_cload_50p" / "ac_curve.txt"
    path.unlink()
    with pytest.raises(datasheet.DatasheetError, match=rf"{re.escape(str(path))} does not exist"):
        build(run)


@pytest.mark.parametrize("scale, fails", [(1.009, False), (1.011, True), (0.991, False), (0.989, True)])
def test_curve_of_another_design_fails(run, scale, fails):
    write_curve(run / "spec" / "ac" / "tt_cload_5p" / "ac_curve.txt", 30e6 * scale, 76.0)
    if fails:
        with pytest.raises(datasheet.DatasheetError, match=r"not of this run's design"):
            build(run)
    else:
        build(run)


def test_unity_is_the_first_fall_through_zero():
    frequency = np.logspace(0, 4, 5)
    for gain, expected in (([10, -10, 10, -10, -20], 10**0.5), ([10, 10, 10, -10, 10], 10**2.5)):
        curve = np.column_stack([frequency, gain, np.zeros(5)])
        assert datasheet.unity_hz(curve) == pytest.approx(expected)
    assert datasheet.unity_hz(np.column_stack([frequency, [-1, 10, 10, 10, 10], np.zeros(5)])) is None


def test_gain_log_must_match_dc_gain(run):
    log = run / "spec" / "ac" / "ff_cold_cload_5p" / "run.log"
    log.write_text(log.read_text().replace("gain_db = 7.6250000000e+01", "gain_db = 7.7250000000e+01"))
    with pytest.raises(datasheet.DatasheetError, match=r"ac run log at ff_cold cload=5p gives gain_db 77\.25"):
        build(run)


def test_cli_fails_without_a_run(tmp_path, capsys):
    status = cli.main(["datasheet", str(tmp_path / "none"), "-o", str(tmp_path / "sheet.md"), "--config", str(CONFIG)])
    assert status == 2 and "report.json does not exist" in capsys.readouterr().err
    assert not (tmp_path / "sheet.md").exists()


def test_ac_bench_writes_its_curve(tmp_path):
    print("running the ac bench on the macromodel at 5 pF")
    text = ngspice.render_bench(AC_BENCH, MACROMODEL, vdd=3.3, vicm=1.0, cload="5p")
    done = ngspice.batch(text, AC_BENCH.relative_to(ROOT), tmp_path)
    figures = ngspice.parse(done.stdout, ["gain_db", "gbw_mhz"], AC_BENCH.name)
    curve = datasheet.read_curve(tmp_path / "ac_curve.txt")
    print(f"curve of {len(curve)} points crosses unity at {datasheet.unity_hz(curve) / 1e6:.4f} MHz, "
          f"bench prints {figures['gbw_mhz']:.4f} MHz")
    assert datasheet.check_curve(curve, tmp_path, figures["gbw_mhz"]) / 1e6 == pytest.approx(figures["gbw_mhz"], rel=1e-3)
    assert np.interp(1.0, np.log10(curve[:, 0]), curve[:, 1]) == pytest.approx(figures["gain_db"], abs=0.01)


def test_committed_datasheet():
    print(f"reading {COMMITTED.relative_to(ROOT)}")
    text = COMMITTED.read_text()
    rows, _ = spec()
    assert "generated by `boxsizer datasheet`" in text
    assert re.search(r"signoff run in \S+\. The run was made by signoff \S+, ended in SIGNOFF [A-Z]+", text)
    for name in rows:
        assert re.search(rf"^\| {name} \|", text, re.MULTILINE), f"{name} is not in the committed datasheet"
    for image in re.findall(r"\]\((\S+\.png)\)", text):
        path = COMMITTED.parent / image
        assert path.is_file() and path.stat().st_size < 100_000, image


# Committed small run

@pytest.fixture
def small_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(SMALL_RUN, folder)
    return folder


def write_datasheet(folder, output):
    return cli.main(["datasheet", str(folder), "-o", str(output), "--config", str(SMALL_CONFIG)])


def colour_pixels(image, colour):
    return int((np.abs(image - np.array(matplotlib.colors.to_rgb(colour))).max(axis=2) < 0.03).sum())


def test_plots_of_the_small_run_read_back(small_run, tmp_path):
    output = tmp_path / "sheet" / "pcf_ota_datasheet.md"
    assert write_datasheet(small_run, output) == 0
    text = output.read_text()
    names = re.findall(r"\]\(datasheet/(\S+\.png)\)", text)
    assert names == ["gain_phase_loads.png", "open_loop_tt.png", "dc_gain.png", "gbw.png", "phase_margin.png",
                     "supply_current.png", "mc_latched.png"]
    for name in names:
        path = output.parent / "datasheet" / name
        image = matplotlib.image.imread(path)[..., :3]
        height = 520 if name in ("dc_gain.png", "gbw.png", "phase_margin.png", "supply_current.png", "mc_latched.png") else 720
        colours = len(np.unique(image.reshape(-1, 3), axis=0))
        inked = float((image < 0.98).any(axis=2).mean())
        series, limit = colour_pixels(image, plot.SERIES[0]), colour_pixels(image, plot.LIMIT)
        print(f"{name}: {image.shape[1]} by {image.shape[0]} pixels, {path.stat().st_size} bytes, {colours} colours, "
              f"{inked:.1%} inked, {series} pixels of the first series, {limit} of the limit")
        assert image.shape == (height, 900, 3)
        assert path.stat().st_size < 100_000
        assert colours > 1 and inked > 0.03
        assert series >= 40
        assert limit >= 400 or name == "open_loop_tt.png"


def test_plots_are_the_same_in_two_runs(small_run):
    _, first = datasheet.build(small_run, SMALL_CONFIG)
    _, second = datasheet.build(small_run, SMALL_CONFIG)
    print(f"comparing {len(first)} plots of two builds")
    assert first.keys() == second.keys()
    for name, data in first.items():
        assert data == second[name], name
        assert b"tEXt" not in data and b"tIME" not in data, name


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("name, damage", [
    ("report.json", lambda path: path.unlink()),
    ("report.json", lambda path: path.write_text(path.read_text()[:200])),
    ("spec/table.md", lambda path: path.unlink()),
    ("spec/table.md", lambda path: garble(path, "| 74.8 | dB |", "| 74.8.1 | dB |")),
    ("spec/values.csv", lambda path: path.unlink()),
    ("spec/values.csv", lambda path: garble(path, "supply_current,tt,352.0,", "supply_current,tt,35x2.0,")),
    ("spec/op/tt/run.sp", lambda path: path.unlink()),
    ("spec/ac/ss_hot_cload_50p/run.log", lambda path: path.unlink()),
    ("spec/ac/tt_cload_50p/ac_curve.txt", lambda path: path.unlink()),
    ("spec/ac/tt_cload_5p/ac_curve.txt", lambda path: garble(path, "e+03 ", "e+O3 ")),
])
def test_damaged_small_run_stops_the_cli(small_run, tmp_path, capsys, name, damage):
    damage(small_run / name)
    output = tmp_path / "sheet" / "pcf_ota_datasheet.md"
    status = write_datasheet(small_run, output)
    message = capsys.readouterr().err.strip()
    print(f"damaged {name}: status {status}, {message}")
    assert status != 0 and str(small_run / name) in message
    assert not output.parent.exists()


@pytest.mark.parametrize("worst, expected", [
    ("0.8", "0.05"), ("1.21", "0.04"), ("0.7", "-0.05"), ("1.3", "-0.05"),
    ("0.75", "0"), ("0.749", "-0.001"), ("1.25", "0"), ("1.251", "-0.001"),
])
def test_margin_takes_the_nearer_of_two_limits(worst, expected):
    row = datasheet.Row("quiescent_current", "op.iq_ratio", min=0.75, max=1.25)
    found = datasheet.margin(row, worst)
    print(f"quiescent_current: worst {worst} against {row.limit_text} gives margin {found}")
    assert found == Decimal(expected)


def test_sheet_without_area_loads_or_a_curve(tmp_path):
    rows, corners = spec()
    folder = tmp_path / "run"
    write_run(folder, rows, corners, sample_values(rows, corners), not_measured=("area", "phase_margin", "gbw_50p"))
    path = folder / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["lef"]
    path.write_text(json.dumps(report))
    text, plots = build(folder)
    print(f"plots of a run without area, phase_margin and gbw_50p: {sorted(plots)}")
    assert "The area was not measured in this run. The run gives no passed LEF size." in text
    assert "dc_gain or phase_margin was not measured in this run, so this plot is not drawn." in text
    assert "The run measured no GBW at tt cload=50p, so its curve is not drawn." in text
    assert "gain_phase_loads.png" not in plots and "open_loop_tt.png" in plots


def test_curves_from_another_run(small_run, tmp_path):
    curves = tmp_path / "curves"
    shutil.copytree(small_run / "spec" / "ac", curves / "spec" / "ac")
    output = tmp_path / "sheet" / "pcf_ota_datasheet.md"
    status = cli.main(["datasheet", str(small_run), "-o", str(output), "--config", str(SMALL_CONFIG), "--curves", str(curves)])
    text = output.read_text()
    print(f"status {status}, curves from {curves}")
    assert status == 0
    assert f"The frequency curves come from the ac bench run at tt in {curves} on the same layout" in text
    assert f"and the frequency curves from the ac runs in {curves}." in text
    assert matplotlib.image.imread(output.parent / "datasheet" / "open_loop_tt.png").shape[:2] == (720, 900)
