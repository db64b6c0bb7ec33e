# The buffer's model of its quiescent point and swing, against ngspice

import functools
import os
import re
import shutil
from pathlib import Path

import pytest

from boxsizer import classab, cli, ngspice, optimize, sizing, tables
from boxsizer.blocks.classab_buffer import loop

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "classab_buffer" / "sizing.toml"
CONFIG = ROOT / "signoff" / "classab_buffer.toml"
LIMITS = ROOT / "signoff" / "classab_buffer.limits.toml"
NETLIST = ROOT / "build" / "classab_buffer" / "classab_buffer.spice"
TABLES = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases" / "classab_buffer"
BENCHES = ROOT / "benches" / "classab_buffer"
CHECKED = ("tt", "ss_hot", "ff_cold")

def needs_build(test):
    """A test that reads the device tables and the buffer's netlist, and fails without them."""
    @functools.wraps(test)
    def checked(*args, **kwargs):
        missing = [str(path) for path in (TABLES / "index.toml", NETLIST) if not path.is_file()]
        if missing:
            pytest.fail(f"{', '.join(missing)} missing: run make tables netlist first (make test builds both)")
        return test(*args, **kwargs)
    return checked


def corners():
    return {corner.name: corner for corner in optimize.read_corners([(LIMITS, "limits"), (CONFIG, "config")], CONFIG)}


def model_lines(corner):
    models = Path(os.environ["PDK_ROOT"]) / sizing.KIT / "libs.tech" / "ngspice" / "models"
    cap = {"typical": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}[corner.cap]
    return [f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}", f".lib {models / 'cornerCAP.lib'} {cap}",
            f".temp {corner.temp:g}"]


def simulate(deck, corner, figures, netlist=NETLIST, **parameters):
    text = ngspice.render_bench(deck, netlist, models=model_lines(corner), vdd=corner.vdd, **parameters)
    return ngspice.run(text, figures, deck.name)


@pytest.fixture(scope="module")
def loaded():
    return sizing.load(SIZING)


@pytest.fixture(scope="module")
def table_set():
    return tables.Tables(TABLES)


@needs_build
@pytest.mark.parametrize("name", CHECKED)
def test_quiescent_current_agrees_with_an_operating_point(loaded, table_set, name):
    corner = corners()[name]
    predicted = classab.predict(loaded, table_set, name, corner.vdd)
    found = simulate(CASES / "op_devices.sp", corner, ("iq_ua", "iq_out_p_ua", "iq_out_n_ua"))
    assert predicted.supply_ua == pytest.approx(found["iq_ua"], rel=0.05)
    assert predicted.iq_out_ua == pytest.approx(found["iq_out_p_ua"], rel=0.05)
    assert predicted.iq_out_ua == pytest.approx(found["iq_out_n_ua"], rel=0.05)


@needs_build
@pytest.mark.parametrize("name", CHECKED)
def test_swing_agrees_with_the_swing_bench(loaded, table_set, name):
    corner = corners()[name]
    predicted = classab.predict(loaded, table_set, name, corner.vdd)
    found = simulate(BENCHES / "swing.sp", corner, ("high_v", "low_v"))
    for key in ("high_v", "low_v"):
        bound = max(0.2 * found[key], 1e-3)
        assert abs(getattr(predicted, key) - found[key]) <= bound, (key, getattr(predicted, key), found[key])


@needs_build
@pytest.mark.parametrize("vds", (0.02, 0.05, 0.08))
def test_triode_below_the_tables_agrees_with_a_direct_operating_point(loaded, table_set, vds):
    """The extension below VDS = 0.1 V, at the gate drive of the swing, within 3 percent."""
    corner = corners()["tt"]
    p, n = loaded.groups["outp"], loaded.groups["outn"]
    sizes = dict(w_p=f"{p.w_um}u", l_p=f"{p.l_um}u", ng_p=p.fingers, w_n=f"{n.w_um}u", l_n=f"{n.l_um}u", ng_n=n.fingers)
    found = simulate(CASES / "triode.sp", corner, ("id_p_ua", "id_n_ua"), vgs=2.9, vds=vds, **sizes)
    for group, key in (("outp", "id_p_ua"), ("outn", "id_n_ua")):
        device = classab.Group(table_set, "tt", loaded.groups[group])
        assert device.current(2.9, vds, 0.0) * 1e6 == pytest.approx(found[key], rel=0.03), group


@needs_build
def test_triode_extension_meets_the_table_at_its_first_column(loaded, table_set):
    device = classab.Group(table_set, "tt", loaded.groups["outn"])
    first = device.device.vds[0]
    assert device.current(2.0, first - 1e-9, 0.0) == pytest.approx(device.current(2.0, first, 0.0), rel=1e-6)
    assert device.current(2.0, 0.0, 0.0) == 0.0


@needs_build
def test_prediction_follows_the_bias_pair(loaded, table_set):
    """Longer lower diodes raise the output pair's current, and shorter ones lower it."""
    base = classab.predict(loaded, table_set, "tt", 3.3).iq_out_ua
    for scale, sense in ((1.4, 1), (0.8, -1)):
        changed = sizing.load(SIZING)
        for name in ("dn1", "dp1"):
            changed.groups[name].l_um = max(scale * loaded.groups[name].l_um, sizing.MIN_LENGTH_UM[changed.groups[name].model])
        moved = classab.predict(changed, table_set, "tt", 3.3).iq_out_ua
        assert sense * (moved - base) > 0.05 * base


@needs_build
def test_stored_predictions_are_what_the_model_gives(loaded, table_set):
    """The committed sizing holds the model's prediction at every corner and crossing, to its
    rounding. The search writes it from its own evaluation and `boxsizer predict` from
    classab.predict, so both paths must agree, the swing as well."""
    for name, corner in corners().items():
        predicted = classab.predict(loaded, table_set, name, corner.vdd)
        stored = loaded.predicted[name]
        assert stored["supply_ua"] == pytest.approx(predicted.supply_ua, abs=0.01)
        assert stored["iq_out_ua"] == pytest.approx(predicted.iq_out_ua, abs=0.01)
        assert stored["high_v"] == pytest.approx(predicted.high_v, abs=1e-5)
        assert stored["low_v"] == pytest.approx(predicted.low_v, abs=1e-5)


@needs_build
def test_a_finger_outside_the_tables_is_refused(loaded, table_set):
    changed = sizing.load(SIZING)
    changed.groups["dn1"].fingers = 12
    with pytest.raises(classab.PredictError, match=r"group.dn1: fingers of [0-9.]+ um lie outside the tables"):
        classab.predict(changed, table_set, "tt", 3.3)


def test_another_cell_is_refused(tmp_path):
    pcf = sizing.load(ROOT / "designs" / "pcf_ota" / "sizing.toml")
    with pytest.raises(classab.PredictError, match=r"cell 'pcf_ota' is not classab_buffer"):
        classab.predict(pcf, None, "tt", 3.3)


def test_predictions_replace_only_their_own_tables():
    text = "cell = 'x'\n\n" + classab.HEADING + "\n[predicted.tt]\nsupply_ua = 1.0\n"
    one = classab.Prediction("tt", 3.3, 100.0, 150.0, 0.004, 0.005)
    written = classab.with_predictions(text, [one], "boxsizer predict x")
    assert written.count(classab.HEADING) == 1
    assert written.startswith("cell = 'x'\n\n" + classab.HEADING)
    assert "supply_ua = 150.00" in written and "supply_ua = 1.0\n" not in written


def test_predictions_without_their_heading_are_refused():
    with pytest.raises(classab.PredictError, match=r"without the heading"):
        classab.with_predictions("cell = 'x'\n[predicted.tt]\nsupply_ua = 1.0\n", [], "boxsizer predict x")


def test_predict_leaves_a_garbled_sizing_file_as_it_was(tmp_path, capsys):
    path = tmp_path / "sizing.toml"
    head, tail = SIZING.read_text().split("[group.outn]")
    text = head + "[group.outn]" + re.sub(r"w_um = [0-9.]+", "w_um = 'wide'", tail, count=1)
    path.write_text(text)
    assert cli.main(["predict", str(path)]) == 2
    assert "group.outn.w_um: 'wide' is not a number" in capsys.readouterr().err
    assert path.read_text() == text


def test_predict_names_a_missing_sizing_file(tmp_path, capsys):
    assert cli.main(["predict", str(tmp_path / "none.toml")]) == 2
    assert "no such sizing file" in capsys.readouterr().err


@needs_build
def test_predict_names_missing_tables_and_leaves_the_file(tmp_path, capsys):
    path = tmp_path / "sizing.toml"
    shutil.copy(SIZING, path)
    before = path.read_text()
    assert cli.main(["predict", str(path), "--config", str(CONFIG), "--tables", str(tmp_path / "none")]) == 2
    assert "no such file; run `make tables` first" in capsys.readouterr().err
    assert path.read_text() == before


@needs_build
@pytest.mark.parametrize("name", ("tt", "ff_hot"))
def test_every_bias_of_the_operating_point_carries_its_own_current(loaded, table_set, name):
    """Each device's VGS, VDS and VSB in the solution give back its current from the tables within
    3 percent. An earlier solution kept the cascodes' VGS from a sweep before the last, and so put
    twice their current into their small-signal values."""
    corner = corners()[name]
    groups = {group: classab.Group(table_set, name, sized) for group, sized in loaded.groups.items()}
    guesses = classab.mirror_guesses(loaded.groups, loaded.ibias_ua * 1e-6, loaded.topology)
    point = classab.operating_point(groups, loaded.ibias_ua * 1e-6, corner.vdd, corner.vdd / 2, 0.0, guesses)
    biases = [(device, device, bias) for device, bias in point.devices.items()]
    biases += [(device, loop.GROUP_OF[device], bias) for device, bias in point.instances.items()]
    for device, group, (vgs, vds, vsb, current) in biases:
        assert groups[group].current(vgs, vds, vsb) == pytest.approx(current, rel=0.03), device
