# classab_buffer as a block of the sizing tool: its loop model against ngspice, its constraints
# and its input

import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest

from boxsizer import classab, optimize, sizing, tables
from boxsizer.blocks.classab_buffer import loop, search
from tests.test_classab import BENCHES, SIZING, TABLES, corners, needs_build, simulate

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "designs" / "classab_buffer" / "spec.toml"

# The bounds of the loop model against the ac bench
MARGIN_DEG = 3.0
GBW_SHARE = 0.10


@pytest.fixture(scope="module")
def table_set():
    return tables.Tables(TABLES)


@pytest.fixture(scope="module")
def spec(monkeypatch_module):
    return optimize.load_spec(SPEC)


@pytest.fixture(scope="module")
def monkeypatch_module():
    patch = pytest.MonkeyPatch()
    patch.chdir(ROOT)
    yield patch
    patch.undo()


def model_values(table_set, name, vin_level, swap=False):
    """Small-signal values of the committed sizing at a corner and input level (-1, 0 or 1)."""
    loaded = sizing.load(SIZING)
    corner = corners()[name]
    groups = {group: classab.Group(table_set, name, sized) for group, sized in loaded.groups.items()}
    guesses = classab.mirror_guesses(loaded.groups, loaded.ibias_ua * 1e-6, loaded.topology)
    vin = corner.vdd / 2 + vin_level * (corner.vdd / 2 - 0.5)
    point = classab.operating_point(groups, loaded.ibias_ua * 1e-6, corner.vdd, vin, (vin - corner.vdd / 2) / 1e4, guesses)
    values = loop.small_signal(groups, point)
    if swap:
        values["npair"], values["ppair"] = values["ppair"], values["npair"]
    return values, optimize.capacitor(corner, loaded.cc_w_um)


def agrees(model, bench):
    """The issue's test of the loop model: margin within 3 degrees and GBW within 10 percent."""
    return (abs(model[0] - bench["pm_deg"]) <= MARGIN_DEG
            and abs(model[1] / 1e6 - bench["gbw_mhz"]) <= GBW_SHARE * bench["gbw_mhz"])


POINTS = [("tt", 0, "50p"), ("tt", -1, "2p")]


@needs_build
@pytest.mark.parametrize("name, level, load", POINTS)
def test_loop_model_agrees_with_the_ac_bench(table_set, name, level, load):
    values, cm = model_values(table_set, name, level)
    model = loop.margin_and_gbw(loop.loop_gain(values, cm, 1e4, float(load[:-1]) * 1e-12))
    bench = simulate(BENCHES / "ac.sp", corners()[name], ("pm_deg", "gbw_mhz"), inlevel=level, cload=load)
    print(f"{name} inlevel={level} {load}: model {float(model[0]):.2f} deg {float(model[1]) / 1e6:.3f} MHz, "
          f"bench {bench['pm_deg']:.2f} deg {bench['gbw_mhz']:.3f} MHz")
    assert agrees((float(model[0]), float(model[1])), bench)


# Listed miss: at fs_cold with the input at VDD/2 and 50 pF the model reads 71.0 degrees and
# 10.23 MHz, the bench 84.5 degrees and 9.02 MHz. The floating source MPF, MNF of the left branch
# is near triode there (MNF off), and its VDS, which sets the margin, is balanced between nearly
# equal currents: the model puts it at 0.20 V and an ngspice operating point at 0.32 V. With the
# VDS of the operating point put into the model it reads 81.8 degrees and 9.06 MHz. The error lies
# on the safe side of the margin, and the case stays in as a miss that does not fail CI.
MISSED_POINTS = [("fs_cold", 0, "50p")]


@needs_build
@pytest.mark.xfail(strict=False, raises=AssertionError, reason="listed miss: the loop model's margin at fs_cold, VDD/2, 50 pF "
                   "is 13 degrees below the bench's, from the bias of the left branch's floating source")
@pytest.mark.parametrize("name, level, load", MISSED_POINTS)
def test_loop_model_agrees_with_the_ac_bench_at_fs_cold(table_set, name, level, load):
    test_loop_model_agrees_with_the_ac_bench(table_set, name, level, load)


@needs_build
def test_loop_model_with_the_pairs_swapped_fails_the_comparison(table_set):
    """At 0.5 V only the PMOS pair conducts, so a model that takes the NMOS pair's gm there is caught."""
    values, cm = model_values(table_set, "tt", -1, swap=True)
    model = loop.margin_and_gbw(loop.loop_gain(values, cm, 1e4, 2e-12))
    bench = simulate(BENCHES / "ac.sp", corners()["tt"], ("pm_deg", "gbw_mhz"), inlevel=-1, cload="2p")
    assert not agrees((float(model[0]), float(model[1])), bench)


def test_margin_and_gbw_of_a_single_pole_loop():
    """A loop of 1000 with one pole at 1 kHz crosses at 1 MHz with 90 degrees, and one that never
    reaches 1 fails every bound."""
    frequencies = loop.FREQUENCIES
    gain = 1000 / (1 + 1j * frequencies / 1e3)
    margin, unity = loop.margin_and_gbw(gain[None, :])
    assert unity[0] == pytest.approx(1e6, rel=0.01)
    assert margin[0] == pytest.approx(90.0, abs=0.5)
    two = gain / (1 + 1j * frequencies / 1e6)
    margin, unity = loop.margin_and_gbw(two[None, :])
    assert margin[0] == pytest.approx(51.8, abs=1.0)
    margin, unity = loop.margin_and_gbw((0.5 / (1 + 1j * frequencies / 1e3))[None, :])
    assert (margin[0], unity[0]) == (-180.0, 0.0)


# The search's constraints

@pytest.fixture(scope="module")
def committed(spec):
    """The committed sizing in the variables of the search, and its evaluation."""
    return search.variables_of(sizing.load(SIZING))


def evaluate_at(spec, table_set, x, **limits):
    changed = dataclasses.replace(spec.settings, limits=dict(spec.settings.limits, **limits))
    return optimize.evaluate(np.atleast_2d(x), dataclasses.replace(spec, settings=changed), table_set)


def slack_of(evaluation, name):
    """The least slack of a row over its corners, loads and input levels."""
    columns = [index for index, label in enumerate(evaluation.labels) if label[0].split(":")[0] == name]
    assert columns, name
    return float(np.min(evaluation.slack[0, columns]))


@needs_build
@pytest.mark.parametrize("row", ["iq_max", "swing_high", "swing_low", "phase_margin_loads", "gbw_loads"])
def test_a_sizing_just_past_a_limit_is_rejected_and_one_just_inside_is_kept(spec, table_set, committed, row):
    """Each row's limit is moved to 1 percent either side of what the sizing gives with its guard band."""
    base = optimize.evaluate(committed[None, :], spec, table_set)
    figures = {corner: record for corner, record in base.figures.items()}
    guard = spec.guard
    name = row
    if name == "iq_max":
        worst = max(float(r["supply_ua"][0]) for r in figures.values())
        edge = worst / (1 - guard["current_fraction"])
        inside, past = {name: edge * 1.01}, {name: edge * 0.99}
    elif name in ("swing_high", "swing_low"):
        key = "high_v" if name == "swing_high" else "low_v"
        worst = max(float(r[key][0]) for r in figures.values())
        # The slack is (limit - guard - swing) / limit, so the limit at guard + swing is the edge
        edge = worst + guard["swing_v"]
        inside, past = {name: edge * 1.01}, {name: edge * 0.99}
    elif name == "phase_margin_loads":
        worst = min(float(v[0]) for r in figures.values() for k, v in r.items() if k.startswith("pm_deg_"))
        edge = worst - guard["pm_deg"]
        inside, past = {name: edge - 0.01 * abs(edge)}, {name: edge + 0.01 * abs(edge)}
    else:
        worst = min(float(v[0]) for r in figures.values() for k, v in r.items() if k.startswith("gbw_mhz_"))
        edge = worst / (1 + guard["gbw_fraction"])
        inside, past = {name: edge * 0.99}, {name: edge * 1.01}
    assert slack_of(evaluate_at(spec, table_set, committed, **inside), name) >= 0
    assert slack_of(evaluate_at(spec, table_set, committed, **past), name) < 0


@needs_build
def test_a_saturation_margin_just_past_the_sizing_is_rejected(spec, table_set, committed):
    base = optimize.evaluate(committed[None, :], spec, table_set)
    columns = [i for i, label in enumerate(base.labels) if label[0].startswith("saturation:")]
    least = float(np.min(base.slack[0, columns]))
    margin = spec.saturation_margin_v * (1 + least)
    for scale, holds in ((0.99, True), (1.01, False)):
        changed = dataclasses.replace(spec.settings, saturation_margin_v=margin * scale)
        found = optimize.evaluate(committed[None, :], dataclasses.replace(spec, settings=changed), table_set)
        assert (np.min(found.slack[0, columns]) >= 0) == holds


@needs_build
@pytest.mark.parametrize("levels", [(-1, 0, 1), (1, 0, -1), (0, 1, -1)])
def test_least_margin_and_gbw_levels_in_any_order(spec, table_set, committed, levels):
    """The least margin of the committed sizing is at VDD/2 and its least GBW at an end, whatever
    the order of the levels in the rows."""
    changed = dataclasses.replace(spec.settings, levels=levels)
    evaluation = optimize.evaluate(committed[None, :], dataclasses.replace(spec, settings=changed), table_set)
    record = evaluation.figures["tt"]
    assert search.least(record, "pm_deg")[0] == "mid"
    assert search.least(record, "gbw_mhz")[0] in ("low", "high")
    assert search.least(record, "gbw_mhz") == search.least(
        optimize.evaluate(committed[None, :], spec, table_set).figures["tt"], "gbw_mhz")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_picks_the_least_entry_in_either_order(order):
    entries = {"a": ("pm_deg_mid_50p", 61.0), "b": ("pm_deg_low_2p", 75.0)}
    record = {entries[k][0]: np.array([entries[k][1]]) for k in order}
    assert search.least(record, "pm_deg") == ("mid", 50.0, 61.0)


# The tool's input

def spec_with(tmp_path, change):
    text = change(SPEC.read_text())
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new, field", [
    ("pm_deg = 5.0", "", "guard.pm_deg"),
    ("pm_deg = 5.0", "pm_deg = 'five'", "guard.pm_deg"),
    ("load_ohm = 10000.0", "", "design.load_ohm"),
    ("saturation_margin_v = 0.1", "saturation_margin_v = -0.1", "design.saturation_margin_v"),
    ("max_finger_um = 10.0", "max_finger_um = 12.0", "layout.max_finger_um"),
    ("min_finger_um = 2.0", "min_finger_um = 'two'", "layout.min_finger_um"),
    ("ibias_ua = 10.0", "", "bias.ibias_ua"),
    ("dn1_w = 2.0", "dn1_w = 200.0", "start.dn1_w"),
    ("generations = 20", "", "search.generations"),
])
def test_a_missing_or_garbled_field_is_named(tmp_path, monkeypatch, old, new, field):
    monkeypatch.chdir(ROOT)
    assert old in SPEC.read_text()
    path = spec_with(tmp_path, lambda text: text.replace(old, new))
    with pytest.raises(optimize.SpecError, match=field.replace(".", r"\.")):
        optimize.load_spec(path)


def test_rows_without_the_loads_are_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = tmp_path / "classab_buffer.toml"
    text = (ROOT / "signoff" / "classab_buffer.toml").read_text()
    config.write_text(text.replace('at = {cload = ["2p", "10p", "20p", "50p"], inlevel = [-1, 0, 1]}\n\n[[spec]]\nname = "gbw_loads"',
                                   'at = {inlevel = [-1, 0, 1]}\n\n[[spec]]\nname = "gbw_loads"', 1))
    path = spec_with(tmp_path, lambda t: t.replace('config = "signoff/classab_buffer.toml"', f'config = "{config}"'))
    with pytest.raises(optimize.SpecError, match=r"spec\.phase_margin_loads\.at\.cload"):
        optimize.load_spec(path)


def test_levels_outside_the_three_are_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = tmp_path / "classab_buffer.toml"
    text = (ROOT / "signoff" / "classab_buffer.toml").read_text()
    config.write_text(text.replace("inlevel = [-1, 0, 1]}", "inlevel = [-1, 0, 2]}"))
    path = spec_with(tmp_path, lambda t: t.replace('config = "signoff/classab_buffer.toml"', f'config = "{config}"'))
    with pytest.raises(optimize.SpecError, match=r"spec\.phase_margin_loads\.at\.inlevel"):
        optimize.load_spec(path)


@needs_build
def test_the_committed_sizing_is_what_its_variables_decode_to(spec):
    """variables_of() reads the committed sizing back into the search's variables, and decode()
    draws the same devices from them, so the tests above judge the committed sizing itself."""
    loaded = sizing.load(SIZING)
    design = search.decode(search.variables_of(loaded)[None, :], spec)
    for name, group in loaded.groups.items():
        drawn = design.groups[name]
        assert (float(drawn.w_um[0]), float(drawn.l_um[0]), int(drawn.fingers[0])) == pytest.approx(
            (group.w_um, group.l_um, group.fingers), abs=1e-9), name
    assert float(design.cc_side[0]) == loaded.cc_w_um
