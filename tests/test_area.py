# Area report against the layout

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from boxsizer import area, cli, sizing
from boxsizer.blocks.pcf_ota import topology

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "designs" / "pcf_ota" / "sizing.toml"
SPEC = REPO / "designs" / "pcf_ota" / "spec.toml"
BUILD = REPO / "build" / "pcf_ota"
GDS = BUILD / "pcf_ota.gds"
NETLIST = BUILD / "pcf_ota.spice"
LEF = BUILD / "pcf_ota.lef"
LOG = BUILD / "layout.log"
GRID = 0.01


def require(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing, make layout and make netlist write it (make test builds both)")


@pytest.fixture(scope="module")
def built():
    for path in (GDS, NETLIST, LEF, LOG):
        require(path)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(REPO)
        return area.build("pcf_ota", SIZING, NETLIST, GDS, SPEC)


# The layout that make layout built

def test_every_schematic_device_is_drawn(built):
    expected = set(topology.TRANSISTORS) | set(topology.CAPACITORS)
    found = {row.name: row for row in built.devices + built.capacitors}
    print(f"comparing {len(found)} devices of the report with {len(expected)} of the topology")
    assert set(found) == expected
    for name, row in found.items():
        print(f"{name}: predicted {row.predicted_um2:.4f} um2, drawn {row.drawn_um2:.4f} um2")
        assert row.drawn_um2 > 0, name


def test_gate_area_of_m1_worked_by_hand(built):
    pair = sizing.load(SIZING).groups["pair"]
    finger = round(pair.w_um / pair.fingers / GRID) * GRID
    length = round(pair.l_um / GRID) * GRID
    hand = pair.fingers * finger * length
    step = pair.fingers * ((finger + GRID) * (length + GRID) - finger * length)
    drawn = next(row for row in built.devices if row.name == "M1")
    print(f"M1: {pair.fingers} fingers of {finger:.2f} x {length:.2f} um give {hand:.4f} um2, "
          f"the layout holds {drawn.drawn_um2:.4f} um2, one grid step is {step:.4f} um2")
    assert abs(drawn.drawn_um2 - hand) <= step
    assert drawn.drawn_fingers == pair.fingers
    assert drawn.drawn_units == pair.units


def test_box_agrees_with_magic(built):
    width, height = built.box[2] - built.box[0], built.box[3] - built.box[1]
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", LEF.read_text(), re.MULTILINE)
    assert size, f"no SIZE line in {LEF}"
    print(f"box {width:.3f} x {height:.3f} um, LEF SIZE {size[1]} BY {size[2]}")
    assert width == pytest.approx(float(size[1]), abs=0.0005)
    assert height == pytest.approx(float(size[2]), abs=0.0005)

    printed = re.findall(r"^layout: pcf_ota is ([\d.]+) x ([\d.]+) um", LOG.read_text(), re.MULTILINE)
    assert printed, f"no size line of pcf_ota in {LOG}"
    print(f"layout.log: {printed[-1][0]} x {printed[-1][1]} um")
    assert width == pytest.approx(float(printed[-1][0]), abs=0.005)
    assert height == pytest.approx(float(printed[-1][1]), abs=0.005)


def test_command_prints_the_table_and_json(monkeypatch, capsys):
    for path in (GDS, NETLIST):
        require(path)
    monkeypatch.chdir(REPO)
    assert cli.main(["area", "pcf_ota"]) == 0
    output = capsys.readouterr().out
    with capsys.disabled():
        print(output)
    for line in ("device", "dummy group", "capacitor", "total", "outline", "area: fill"):
        assert line in output

    assert cli.main(["area", "pcf_ota", "--json"]) == 0
    found = json.loads(capsys.readouterr().out)
    with capsys.disabled():
        print(f"json: {len(found['devices'])} devices, fill {found['fill']['drawn']:.3f}")
    assert {row["name"] for row in found["devices"]} == set(topology.TRANSISTORS)
    assert found["outline"]["box_um2"] > 0


# Small layouts drawn here

def layers():
    table = area.layer_table()
    return {name: table[f"{name}.drawing"] for name in ("Activ", "GatPoly", "MIM")}


def draw(path, units=(), top="pcf_ota", capacitors=(), top_gate=False):
    """Write a GDS of unit cells, each (name, fingers, width, length, copies, arrayed), placed in top."""
    layout = db.Layout()
    layout.dbu = 0.001
    index = {name: layout.layer(*number) for name, number in layers().items()}
    top_cell = layout.create_cell(top)
    y = 0.0
    for name, fingers, width, length, copies, arrayed in units:
        cell = layout.create_cell(name)
        pitch = length + 0.8
        cell.shapes(index["Activ"]).insert(db.DBox(0, 0, fingers * pitch + 0.8, width))
        for finger in range(fingers):
            x = 0.8 + finger * pitch
            cell.shapes(index["GatPoly"]).insert(db.DBox(x, -0.3, x + length, width + 0.3))
        step = db.DVector(fingers * pitch + 2.0, 0)
        if arrayed:
            top_cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, y), step, db.DVector(0, 0), copies, 1))
        else:
            for copy in range(copies):
                top_cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(step * copy + db.DVector(0, y))))
        y += width + 3.0
    for name, side in capacitors:
        cell = layout.create_cell(name)
        cell.shapes(index["MIM"]).insert(db.DBox(-side / 2, -side / 2, side / 2, side / 2))
        top_cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-30.0, y + side)))
        y += side + 3.0
    if top_gate:
        top_cell.shapes(index["Activ"]).insert(db.DBox(-10, -10, -8, -8))
        top_cell.shapes(index["GatPoly"]).insert(db.DBox(-9.5, -10.3, -9.0, -7.7))
    layout.write(str(path))
    print(f"drew {path}: {len(units)} unit cells and {len(capacitors)} capacitors in {top}")
    return path


def netlist(path, names):
    loaded = sizing.load(SIZING)
    lines = ["* area test", ".subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS"]
    for name in names:
        if name in topology.CAPACITORS:
            top, bottom = topology.CAPACITORS[name]
            lines.append(f"X{name} {top} {bottom} cap_cmim w={loaded.cc_w_um}u l={loaded.cc_l_um}u m=1")
        else:
            group = loaded.device(name)
            nets = " ".join(topology.TRANSISTORS[name])
            lines.append(f"X{name} {nets} {group.model} w={group.w_um}u l={group.l_um}u ng={group.fingers} m=1")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def pair_cells():
    pair = sizing.load(SIZING).groups["pair"]
    finger = pair.finger_width_um
    return pair, finger


def run(capsys, monkeypatch, gds, netlist_path):
    monkeypatch.chdir(REPO)
    code = cli.main(["area", "pcf_ota", "--gds", str(gds), "--netlist", str(netlist_path)])
    captured = capsys.readouterr()
    with capsys.disabled():
        print(f"boxsizer area exited {code}: {captured.err.strip().splitlines()[-1]}")
    return code, captured.out, captured.err


def test_every_placement_counts(tmp_path, monkeypatch):
    pair, finger = pair_cells()
    per_unit = pair.fingers // 4

    # M1 as one cell placed once and as a 1 x 3 array, M2 as four cells
    units = [("M1_u0", per_unit, finger, pair.l_um, 1, False), ("M1_u1", per_unit, finger, pair.l_um, 3, True)]
    units += [(f"M2_u{index}", per_unit, finger, pair.l_um, 1, False) for index in range(4)]
    units += [("DUMMY_pair", 1, finger, pair.l_um, 3, False)]
    gds = draw(tmp_path / "placed.gds", units, capacitors=[("Cc1", 12.0)])
    monkeypatch.chdir(REPO)
    report = area.build("pcf_ota", SIZING, netlist(tmp_path / "two.spice", ["M1", "M2", "Cc1"]), gds, SPEC)
    rows = {row.name: row for row in report.devices}
    for row in rows.values():
        print(f"{row.name}: {row.drawn_units} units, {row.drawn_fingers} fingers, {row.drawn_um2:.4f} um2")
        assert row.drawn_units == 4
        assert row.drawn_fingers == pair.fingers
        assert row.drawn_um2 == pytest.approx(pair.w_um * pair.l_um, abs=1e-6)
        assert not row.beyond_grid
    dummy = next(row for row in report.dummies if row.name == "pair")
    assert dummy.drawn_count == 3
    assert dummy.drawn_um2 == pytest.approx(3 * finger * pair.l_um, abs=1e-6)
    assert report.capacitors[0].drawn_um2 == pytest.approx(144.0, abs=1e-6)


def test_missing_gds_fails(tmp_path, capsys, monkeypatch):
    gds = tmp_path / "none.gds"
    code, _, error = run(capsys, monkeypatch, gds, netlist(tmp_path / "one.spice", ["M1"]))
    assert code != 0
    assert f"{gds}: no such GDS file" in error


@pytest.mark.parametrize("content", ["text", "truncated"])
def test_garbled_gds_fails(tmp_path, capsys, monkeypatch, content):
    gds = tmp_path / "garbled.gds"
    if content == "text":
        gds.write_text("this is not a GDS stream\n" * 20)
    else:
        pair, finger = pair_cells()
        whole = draw(tmp_path / "whole.gds", [("M1_u0", 40, finger, pair.l_um, 1, False)]).read_bytes()
        gds.write_bytes(whole[: len(whole) // 2])
    code, _, error = run(capsys, monkeypatch, gds, netlist(tmp_path / "one.spice", ["M1"]))
    assert code != 0
    assert f"{gds}: not a readable GDS file" in error


def test_gds_without_the_cell_fails(tmp_path, capsys, monkeypatch):
    pair, finger = pair_cells()
    gds = draw(tmp_path / "other.gds", [("M1_u0", 40, finger, pair.l_um, 1, False)], top="other_ota")
    code, _, error = run(capsys, monkeypatch, gds, netlist(tmp_path / "one.spice", ["M1"]))
    assert code != 0
    assert f"{gds}: no cell pcf_ota in the GDS (its top cells: other_ota)" in error


def test_device_without_subcell_fails(tmp_path, capsys, monkeypatch):
    pair, finger = pair_cells()
    gds = draw(tmp_path / "m1.gds", [("M1_u0", 40, finger, pair.l_um, 1, False)])
    code, _, error = run(capsys, monkeypatch, gds, netlist(tmp_path / "two.spice", ["M1", "M2"]))
    assert code != 0
    assert "M2 of the schematic has no unit subcell M2_u<n> in pcf_ota" in error


def test_capacitor_without_cell_fails(tmp_path, capsys, monkeypatch):
    pair, finger = pair_cells()
    gds = draw(tmp_path / "m1.gds", [("M1_u0", 40, finger, pair.l_um, 1, False)], capacitors=[("Cc1", 12.0)])
    code, _, error = run(capsys, monkeypatch, gds, netlist(tmp_path / "caps.spice", ["M1", "Cc1", "Cc2"]))
    assert code != 0
    assert "capacitor Cc2 of the schematic has no cell Cc2 in pcf_ota" in error


def test_subcell_without_device_fails(tmp_path, capsys, monkeypatch):
    pair, finger = pair_cells()
    units = [("M1_u0", 40, finger, pair.l_um, 1, False), ("M2_u0", 40, finger, pair.l_um, 1, False)]
    gds = draw(tmp_path / "extra.gds", units)
    code, _, error = run(capsys, monkeypatch, gds, netlist(tmp_path / "one.spice", ["M1"]))
    assert code != 0
    assert "unit subcell M2_u0 belongs to no device of the schematic" in error


def test_gate_outside_unit_cells_fails(tmp_path, capsys, monkeypatch):
    pair, finger = pair_cells()
    gds = draw(tmp_path / "loose.gds", [("M1_u0", 40, finger, pair.l_um, 1, False)], top_gate=True)
    code, _, error = run(capsys, monkeypatch, gds, netlist(tmp_path / "one.spice", ["M1"]))
    assert code != 0
    assert "the flat gate area of pcf_ota" in error


def test_gate_in_an_unnamed_cell_fails(tmp_path, capsys, monkeypatch):
    pair, finger = pair_cells()
    units = [("M1_u0", 40, finger, pair.l_um, 1, False), ("spare", 1, finger, pair.l_um, 1, False)]
    gds = draw(tmp_path / "spare.gds", units)
    code, _, error = run(capsys, monkeypatch, gds, netlist(tmp_path / "one.spice", ["M1"]))
    assert code != 0
    assert "cell spare holds a gate" in error


def test_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    pair, finger = pair_cells()
    gds = draw(tmp_path / "m1.gds", [("M1_u0", 40, finger, pair.l_um, 1, False)])
    code, _, error = run(capsys, monkeypatch, gds, tmp_path / "none.spice")
    assert code != 0
    assert f"{tmp_path / 'none.spice'}: no such netlist" in error


@pytest.mark.parametrize("text, message", [
    ("XM1 N1 INP TAIL1 VDD sg13_hv_pmos w=197.6u l=0.55u ng=40 m=1\n", "no complete .subckt pcf_ota"),
    (".subckt pcf_ota A\nXM1 N1 INP TAIL1 VDD sg13_hv_pmos w=lots l=0.55u\n.ends\n", "w=lots is not a number"),
    (".subckt pcf_ota A\nXM1 N1 INP TAIL1 VDD sg13_hv_pmos w=197.6u l=0.55u ng=40 m=1\n", "no complete .subckt pcf_ota"),
    (".subckt pcf_ota A\nM1 N1 INP TAIL1 VDD sg13_hv_pmos\n.ends\n", "is not a subcircuit call"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    print(f"reading {text!r}")
    with pytest.raises(area.AreaError, match=re.escape(message)):
        area.read_netlist(path, "pcf_ota")


def test_netlist_that_differs_from_the_sizing_fails(tmp_path, monkeypatch):
    pair, finger = pair_cells()
    gds = draw(tmp_path / "m1.gds", [("M1_u0", 40, finger, pair.l_um, 1, False)])
    path = tmp_path / "wide.spice"
    path.write_text(".subckt pcf_ota A\nXM1 N1 INP TAIL1 VDD sg13_hv_pmos w=200u l=0.55u ng=40 m=1\n.ends\n")
    monkeypatch.chdir(REPO)
    with pytest.raises(area.AreaError, match="M1 has w=0.0002, the sizing file gives"):
        area.build("pcf_ota", SIZING, path, gds, SPEC)


@pytest.mark.parametrize("text, value", [("197.6u", 197.6e-6), ("1.5e-6", 1.5e-6), ("2MEG", 2e6), ("40", 40.0), ("3fF", 3e-15)])
def test_spice_numbers(text, value):
    print(f"{text} reads {area.spice_number(text):g}")
    assert area.spice_number(text) == pytest.approx(value)


# Limits of the report

def device(name, predicted, drawn):
    return area.DeviceRow(name, predicted, drawn, fingers=1, finger_width_um=1.0, length_um=1.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_grid_limit(sign):
    step = (1.0 + GRID) ** 2 - 1.0
    at_limit = device("A", 1.0, 1.0 + sign * step)
    past = device("B", 1.0, 1.0 + sign * (step + 2e-6))
    print(f"one grid step is {at_limit.tolerance_um2:.6f} um2, off by {at_limit.difference_um2:+.6f} and {past.difference_um2:+.6f}")
    assert not at_limit.beyond_grid
    assert past.beyond_grid


@pytest.mark.parametrize("first, second, expected", [
    ((10.0, 11.0), (10.0, 8.0), "B"),
    ((10.0, 8.0), (10.0, 11.0), "A"),
    ((10.0, 10.5), (10.0, 11.0), "B"),
    ((10.0, 11.0), (10.0, 10.5), "A"),
])
def test_worst_device_in_both_orders(first, second, expected):
    rows = [device("A", *first), device("B", *second)]
    chosen = area.worst(rows)
    print(f"errors {rows[0].error:+.3f} and {rows[1].error:+.3f}, worst {chosen.name}")
    assert chosen.name == expected


def test_worst_of_no_device_fails():
    with pytest.raises(area.AreaError):
        area.worst([])
