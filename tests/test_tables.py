# Device tables on the committed slice

import shutil
from pathlib import Path

import numpy as np
import pytest

from boxsizer import tables

SLICE = Path(__file__).parent / "cases" / "tables"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


@pytest.fixture(scope="module")
def slice_tables():
    return tables.Tables(SLICE)


@pytest.fixture
def copied(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(SLICE, folder)
    return folder


# Grid nodes

def test_slice_says_how_it_was_made():
    assert "boxsizer tables --slice" in (SLICE / "index.toml").read_text().splitlines()[0]


def test_node_returns_the_stored_value(slice_tables):
    table = slice_tables.table("tt")
    point = slice_tables.lookup(NMOS, "tt", 1.0, vds=1.3, vsb=0.9, vgs=1.2)
    stored = table[f"{NMOS}/gm"][1, 1, 4, 6] / 10
    print(f"gm per um at a node: table {stored:.4e}, lookup {point['gm']:.4e}")
    assert point["gm"] == pytest.approx(stored, rel=1e-6)
    assert point.vgs == pytest.approx(1.2)


def test_pmos_reads_as_magnitudes(slice_tables):
    point = slice_tables.lookup(PMOS, "tt", 1.0, vds=1.3, vsb=0.0, vgs=1.2)
    assert point["id"] > 0 and point["gm"] > 0 and point["gds"] > 0 and point["vth"] > 0


def test_width_scales_linearly(slice_tables):
    point = slice_tables.lookup(NMOS, "tt", 1.0, vds=1.3, vgs=1.0)
    narrow, wide = point.scaled(2.0), point.scaled(6.0)
    assert wide["gm"] == pytest.approx(3 * narrow["gm"])
    assert wide["cgg"] == pytest.approx(3 * narrow["cgg"])
    assert wide["vth"] == narrow["vth"]
    assert point.width_um(narrow["id"]) == pytest.approx(2.0)


def test_gm_id_lookup_returns_that_gm_id(slice_tables):
    point = slice_tables.lookup(NMOS, "tt", 1.0, vds=1.3, gm_id=10.0)
    print(f"gm/ID 10 at VGS {point.vgs:.3f} V")
    assert point.gm_id == pytest.approx(10.0, rel=1e-6)
    assert 0.5 < point.vgs < 1.5


# Grid edges, just inside and just past

EDGES = [
    ("L", {"l_um": 0.45 * 1.001}, {"l_um": 0.45 * 0.999}),
    ("L", {"l_um": 10.0 * 0.999}, {"l_um": 10.0 * 1.001}),
    ("VGS", {"vgs": 0.001}, {"vgs": -0.001}),
    ("VGS", {"vgs": 3.599}, {"vgs": 3.601}),
    ("VDS", {"vds": 0.101}, {"vds": 0.099}),
    ("VDS", {"vds": 3.399}, {"vds": 3.401}),
    ("VSB", {"vsb": 0.0}, {"vsb": -0.001}),
    ("VSB", {"vsb": 2.699}, {"vsb": 2.701}),
]


@pytest.mark.parametrize("axis, inside, past", EDGES)
def test_grid_edges(slice_tables, axis, inside, past):
    bias = {"l_um": 1.0, "vds": 1.3, "vsb": 0.3, "vgs": 1.0}
    print(f"{axis}: inside {inside}, past {past}")
    assert slice_tables.lookup(NMOS, "tt", **(bias | inside))["gm"] > 0
    with pytest.raises(tables.TableError, match=rf"^{axis} = .* outside the table's range"):
        slice_tables.lookup(NMOS, "tt", **(bias | past))


def test_gm_id_edges(slice_tables):
    axis, columns = slice_tables.column(NMOS, "tt", 1.0, 1.3, 0.0)
    ratio = columns["gm"] / columns["id"]
    peak = int(np.argmax(ratio))
    high, low = ratio[peak], ratio[peak:].min()
    for inside in (high * 0.999, low * 1.001):
        assert slice_tables.lookup(NMOS, "tt", 1.0, vds=1.3, gm_id=inside).gm_id == pytest.approx(inside, rel=1e-5)
    for past in (high * 1.001, low * 0.999):
        with pytest.raises(tables.TableError, match=r"^gm/ID = .* outside the table's range"):
            slice_tables.lookup(NMOS, "tt", 1.0, vds=1.3, gm_id=past)


def test_needs_one_of_vgs_and_gm_id(slice_tables):
    with pytest.raises(tables.TableError, match="exactly one of vgs and gm_id"):
        slice_tables.lookup(NMOS, "tt", 1.0, vds=1.3)
    with pytest.raises(tables.TableError, match="exactly one of vgs and gm_id"):
        slice_tables.lookup(NMOS, "tt", 1.0, vds=1.3, vgs=1.0, gm_id=10)


# Branch of the gm/ID inversion

def synthetic(ratios):
    axis = np.linspace(0.0, 1.0, len(ratios))
    current = np.full(len(ratios), 1e-6)
    return axis, {"id": current, "gm": np.array(ratios) * current}


@pytest.mark.parametrize("ratios", [
    [30, 20, 25, 20, 15, 10, 5],
    [20, 25, 30, 20, 15, 10, 5],
])
def test_gm_id_takes_the_greatest_vgs(ratios):
    # Two crossings of 20 in each order of the two left values; the upper branch must win.
    axis, columns = synthetic(ratios)
    vgs = tables.Tables.vgs_for(axis, columns, 20.0)
    print(f"ratios {ratios}: gm/ID 20 at VGS {vgs:.3f}")
    assert vgs >= axis[3] - 1e-6


# Names and files that do not exist

def test_unknown_device(slice_tables):
    with pytest.raises(tables.TableError, match=r"no tables for device 'nokit_nmos'"):
        slice_tables.lookup("nokit_nmos", "tt", 1.0, vds=1.3, vgs=1.0)


def test_unknown_corner(slice_tables):
    with pytest.raises(tables.TableError, match=r"no tables for corner 'nokit'"):
        slice_tables.lookup(NMOS, "nokit", 1.0, vds=1.3, vgs=1.0)


def test_missing_folder(tmp_path):
    with pytest.raises(tables.TableError, match=r"index\.toml: no such file; run `make tables` first"):
        tables.Tables(tmp_path / "nowhere")


def test_missing_table_file(copied):
    (copied / "tt_27.npz").unlink()
    with pytest.raises(tables.TableError, match=r"tt_27\.npz: no such file"):
        tables.Tables(copied).lookup(NMOS, "tt", 1.0, vds=1.3, vgs=1.0)


def test_garbled_table_file(copied):
    data = (copied / "tt_27.npz").read_bytes()
    (copied / "tt_27.npz").write_bytes(data[:1000] + b"\x00garbled" + data[2000:])
    with pytest.raises(tables.TableError, match=r"tt_27\.npz: not a table file"):
        tables.Tables(copied).lookup(NMOS, "tt", 1.0, vds=1.3, vgs=1.0)


def test_table_file_without_a_quantity(copied):
    with np.load(copied / "tt_27.npz") as data:
        arrays = {key: data[key] for key in data.files if key != f"{PMOS}/cgg"}
    np.savez(copied / "tt_27.npz", **arrays)
    with pytest.raises(tables.TableError, match=rf"tt_27\.npz: has no {PMOS}/cgg"):
        tables.Tables(copied).lookup(NMOS, "tt", 1.0, vds=1.3, vgs=1.0)


def test_table_file_of_the_wrong_shape(copied):
    with np.load(copied / "tt_27.npz") as data:
        arrays = {key: data[key] for key in data.files}
    arrays[f"{NMOS}/gds"] = arrays[f"{NMOS}/gds"][:, :, :-1]
    np.savez(copied / "tt_27.npz", **arrays)
    with pytest.raises(tables.TableError, match=rf"{NMOS}/gds has shape"):
        tables.Tables(copied).lookup(NMOS, "tt", 1.0, vds=1.3, vgs=1.0)


def test_garbled_quantity_fails_its_crc(copied):
    # Same length, one byte flipped in the middle of a quantity, where no header would notice
    path = copied / "tt_27.npz"
    with np.load(path) as data:
        names = data.files
    data = bytearray(path.read_bytes())
    start = data.find(f"{NMOS}/gm.npy".encode())
    data[start + 2000] ^= 0xFF
    path.write_bytes(bytes(data))
    print(f"flipped byte {start + 2000} of {len(data)} in {len(names)} members")
    with pytest.raises(tables.TableError, match=rf"tt_27\.npz: not a table file \(CRC of {NMOS}/gm\.npy"):
        tables.Tables(copied).lookup(NMOS, "tt", 1.0, vds=1.3, vgs=1.0)


def test_cut_table_file(copied):
    path = copied / "tt_27.npz"
    path.write_bytes(path.read_bytes()[:-5000])
    with pytest.raises(tables.TableError, match=r"tt_27\.npz: not a table file"):
        tables.Tables(copied).lookup(NMOS, "tt", 1.0, vds=1.3, vgs=1.0)


def test_compressed_table_file(copied):
    with np.load(copied / "tt_27.npz") as data:
        arrays = {key: data[key] for key in data.files}
    np.savez_compressed(copied / "tt_27.npz", **arrays)
    with pytest.raises(tables.TableError, match=r"tt_27\.npz: about\.npy is compressed, and only a stored member can be mapped"):
        tables.Tables(copied).lookup(NMOS, "tt", 1.0, vds=1.3, vgs=1.0)


@pytest.mark.parametrize("change, message", [
    (lambda a: a.astype(np.float64), r"holds float64, not float32"),
    (lambda a: np.asfortranarray(a), r"stored in Fortran order"),
])
def test_quantity_that_cannot_be_used_in_place(copied, change, message):
    with np.load(copied / "tt_27.npz") as data:
        arrays = {key: data[key] for key in data.files}
    arrays[f"{PMOS}/gds"] = change(arrays[f"{PMOS}/gds"])
    np.savez(copied / "tt_27.npz", **arrays)
    with pytest.raises(tables.TableError, match=message):
        tables.Tables(copied).lookup(NMOS, "tt", 1.0, vds=1.3, vgs=1.0)


def test_quantities_stay_on_the_map(slice_tables):
    table = slice_tables.table("tt")
    assert slice_tables.table("tt") is table
    for key in (f"{NMOS}/id", f"{PMOS}/cgg", f"{NMOS}/fingers/gm"):
        print(f"{key}: owns its data {table[key].flags.owndata}, writable {table[key].flags.writeable}")
        assert not table[key].flags.owndata and not table[key].flags.writeable
    assert table["vgs"].flags.owndata


def test_corners_of_one_file_share_it(copied):
    index = (copied / "index.toml").read_text()
    (copied / "index.toml").write_text(index + '\n[corner.tt_again]\nfile = "tt_27.npz"\nprocess = "tt"\ntemp = 27\n')
    table_set = tables.Tables(copied)
    assert table_set.table("tt_again") is table_set.table("tt")
    first, second = tables.Device(table_set, PMOS, "tt"), tables.Device(table_set, PMOS, "tt_again")
    assert first is not second and second.correction is first.correction
    print(f"width correction of {PMOS}: {first.correction.nbytes} bytes, {first.correction.dtype}")
    assert second.at(1.0, 1.2, 1.3, 0.3)["gm"] == first.at(1.0, 1.2, 1.3, 0.3)["gm"]


def test_garbled_index(copied):
    (copied / "index.toml").write_text("[corner.tt\nfile = ")
    with pytest.raises(tables.TableError, match=r"index\.toml: "):
        tables.Tables(copied)


# Raw files and corners

def test_raw_file_that_is_missing_or_cut(tmp_path):
    with pytest.raises(tables.TableError, match="ngspice wrote no raw file"):
        tables.read_raw(tmp_path / "none.raw")
    header = "Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv(g)\tvoltage\n\t1\tv(d)\tvoltage\nBinary:\n"
    (tmp_path / "cut.raw").write_bytes(header.encode() + np.zeros(5).tobytes())
    with pytest.raises(tables.TableError, match=r"holds 5 values where the header gives 2 x 3"):
        tables.read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n")
    with pytest.raises(tables.TableError, match="no binary section"):
        tables.read_raw(tmp_path / "text.raw")


def test_raw_file_is_read(tmp_path):
    header = "Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tv(g)\tvoltage\n\t1\ti(@n.x1[ids])\tcurrent\nBinary:\n"
    path = tmp_path / "sweep.raw"
    path.write_bytes(header.encode() + np.array([0.0, 1e-6, 0.5, 2e-6]).tobytes())
    raw = tables.read_raw(path)
    assert list(raw) == ["v(g)", "@n.x1[ids]"]
    assert raw["@n.x1[ids]"][1] == 2e-6


def test_corners_of_the_specification():
    corners = tables.read_corners(Path(__file__).parent.parent / "signoff" / "pcf_ota.limits.toml")
    assert [c.name for c in corners] == ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"]
    assert [c.key for c in corners] == ["tt_27", "ss_125", "ff_m40", "sf_125", "fs_m40"]


def test_corners_of_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(tables.TableError, match="no such file"):
        tables.read_corners(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[corner]]\nname = 'tt'\n")
    with pytest.raises(tables.TableError, match="corner tt: no usable 'process'"):
        tables.read_corners(tmp_path / "bad.toml")
    (tmp_path / "empty.toml").write_text("kind = 'analog'\n")
    with pytest.raises(tables.TableError, match="names no corner"):
        tables.read_corners(tmp_path / "empty.toml")


# Lookups of many points at once

def test_many_points_agree_with_one(slice_tables):
    device = tables.Device(slice_tables, PMOS, "tt")
    lengths, vgs = np.array([0.5, 1.0, 3.0]), np.array([0.9, 1.3, 2.1])
    many = device.at(lengths, vgs, 1.5, 0.2)
    for index in range(3):
        one = slice_tables.lookup(PMOS, "tt", lengths[index], vds=1.5, vsb=0.2, vgs=vgs[index])
        for quantity in ("id", "gm", "gds", "cgg", "vth"):
            assert many[quantity][index] == pytest.approx(one[quantity], rel=1e-9)


LOG_CASES = [
    ("zero", 0.0), ("subnormal", 1e-45), ("just below the smallest normal", 1.1754942e-38),
    ("smallest normal", 1.1754944e-38), ("TINY", 1e-38), ("one", 1.0), ("largest", 3.4028235e38),
    ("negative", -1.0), ("infinite", np.inf),
]


@pytest.mark.parametrize("name, value", LOG_CASES)
def test_logarithm_of_one_value(name, value):
    single = np.array([value], dtype=np.float32)
    with np.errstate(divide="ignore", invalid="ignore"):
        expected = np.log(np.maximum(single.astype(float), tables.TINY))
    found = tables.logarithm(single)
    print(f"{name}: {found[0]!r} against {expected[0]!r}")
    assert found[0] == pytest.approx(expected[0], rel=0, abs=1e-7)


def test_logarithm_over_every_mantissa():
    mantissas = (np.arange(1 << 23, dtype=np.int32) | 0x3F800000).view(np.float32)
    for exponent in (-126, -40, 0, 40, 127):
        values = mantissas * np.float32(2.0 ** exponent)
        error = np.max(np.abs(tables.logarithm(values) - np.log(values.astype(float))))
        print(f"2^{exponent}: largest error {error:.2e}")
        assert error < 1e-7


def test_logarithm_of_nan_is_nan():
    assert np.isnan(tables.logarithm(np.array([np.nan, 1.0], dtype=np.float32))[0])


def test_current_solves_back_to_vgs(slice_tables):
    device = tables.Device(slice_tables, NMOS, "tt")
    vgs = np.array([0.7, 1.1, 2.5])
    current = device.at(1.0, vgs, 1.3, 0.3, ("id",))["id"]
    assert device.vgs_for_current(1.0, current, 1.3, 0.3) == pytest.approx(vgs, abs=1e-6)


def test_many_points_past_the_edges(slice_tables):
    device = tables.Device(slice_tables, NMOS, "tt")
    with pytest.raises(tables.TableError, match=r"^L = 12 um lies outside"):
        device.at(np.array([1.0, 12.0]), 1.0, 1.3, 0.0)
    with pytest.raises(tables.TableError, match=r"^VDS = 3.5 lies outside"):
        device.at(1.0, 1.0, np.array([3.5, 1.0]), 0.0)
    with pytest.raises(tables.TableError, match=r"^ID = .* A/um lies outside the table's range"):
        device.vgs_for_current(1.0, np.array([1e-6, 1.0]), 1.3, 0.0)
    with pytest.raises(tables.TableError, match=r"no tables for device 'nokit_nmos'"):
        tables.Device(slice_tables, "nokit_nmos", "tt")
