# Optimiser of pcf_ota

import shutil
from pathlib import Path

import numpy as np
import pytest

from boxsizer import optimize, tables
from tests.test_tables_agree import FOLDER

ROOT = Path(__file__).parent.parent
SPEC = ROOT / "designs" / "pcf_ota" / "spec.toml"


@pytest.fixture(scope="module")
def spec():
    return optimize.load_spec(SPEC)


@pytest.fixture(scope="module")
def table_set():
    return tables.Tables(FOLDER)


def column(evaluation, name, corner=None, load=None):
    for index, (row, where, at) in enumerate(evaluation.labels):
        if row == name and (corner is None or where == corner) and (load is None or at == load):
            return index
    raise KeyError(name)


def with_value(spec, **values):
    x = spec.start.copy()
    for name, value in values.items():
        x[optimize.NAMES.index(name)] = value
    return x


# Reading the input

def test_spec_reads_the_specification(spec):
    assert spec.limits["dc_gain"] == 70 and spec.limits["gbw"] == 20 and spec.limits["supply_current"] == 400
    assert spec.loads_pf == (5, 10, 20, 30, 50)
    assert [c.name for c in spec.corners][:5] == ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"]
    assert len(spec.corners) == 11


@pytest.mark.parametrize("edit, field", [
    (lambda text: text.replace("gain_db = 3.0\n", ""), "guard.gain_db"),
    (lambda text: text.replace("seed = 1", "seed = 'one'"), "search.seed"),
    (lambda text: text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'), "kit"),
    (lambda text: text.replace("pair_w = 280.0", "pair_w = 2000.0"), "start.pair_w"),
    (lambda text: text.replace('limits = "signoff/pcf_ota.limits.toml"', 'limits = "signoff/none.toml"'), "limits"),
    (lambda text: text + "\n[start.extra]\n", "start.extra"),
])
def test_bad_spec_names_its_field(tmp_path, monkeypatch, edit, field):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "spec.toml"
    path.write_text(edit(SPEC.read_text()))
    with pytest.raises(optimize.SpecError, match=field.replace(".", r"\.")):
        optimize.load_spec(path)


def test_garbled_spec(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text("cell = [\n")
    with pytest.raises(optimize.SpecError, match="not valid TOML"):
        optimize.load_spec(path)


# Drawn sizes

def test_load_halves_share_one_finger_count(spec):
    # 10.6 um alone would take one finger a unit of 5.3 um, 9.4 um two of 2.35 um
    x = with_value(spec, load1a_w=10.6, load1_ratio=9.4 / 10.6 * 0.999)
    design = optimize.decode(x, spec)
    assert design.fingers["load1a"][0] == design.fingers["load1b"][0]
    for group in ("load1a", "load1b", "load2a", "load2b", "pair", "tail1"):
        steps = design.finger[group][0] / optimize.GRID_UM
        assert steps == pytest.approx(round(steps), abs=1e-6), group


def test_pair_is_never_one_wide_finger(spec):
    design = optimize.decode(with_value(spec, pair_w=40.0), spec)
    assert design.fingers["pair"][0] >= spec.min_pair_fingers
    assert design.finger["pair"][0] <= spec.max_finger_um


def test_mirror_finger_below_the_bus_room_is_refused(spec):
    need = optimize.bus_needs(spec)["tail1"]
    inside = optimize.decode(with_value(spec, mirror_finger=need), spec)
    past = optimize.decode(with_value(spec, mirror_finger=need - optimize.GRID_UM), spec)
    print(f"bus room of the mirror row {need:.2f} um: slack {inside.layout_slack[0]:+.3f}, {past.layout_slack[0]:+.3f}")
    assert inside.layout_slack[0] >= 0 > past.layout_slack[0]


# Worst case

@pytest.mark.parametrize("order", [(0.4, -0.2, 0.1), (0.1, -0.2, 0.4)])
def test_binding_lists_the_least_slack_first(order):
    evaluation = optimize.Evaluation(np.zeros(1), np.array([order]), [("gbw", "tt", 5.0), ("dc_gain", "ss_hot", None), ("gbw", "ff_cold", 5.0)], {}, None)
    lines = optimize.binding(evaluation, 0, 2)
    assert lines[0].startswith("dc_gain at ss_hot")
    assert lines[1].startswith("gbw at tt" if order[0] < order[2] else "gbw at ff_cold")


# Each constraint just inside and just past its limit

def crossing(spec, table_set, variable, low, high, name, corner=None, load=None, base=None):
    """Two values of one variable a hair apart on either side of the point where a constraint's slack is zero."""
    index = optimize.NAMES.index(variable)
    start = with_value(spec, **(base or {}))
    for _ in range(3):
        values = np.linspace(low, high, 33)
        trials = np.repeat(start[None, :], len(values), axis=0)
        trials[:, index] = values
        evaluation = optimize.evaluate(trials, spec, table_set)
        slack = evaluation.slack[:, column(evaluation, name, corner, load)]
        change = np.nonzero(np.sign(slack[:-1]) != np.sign(slack[1:]))[0]
        assert change.size, f"{name} does not change sign between {variable} {low} and {high}"
        low, high = values[change[0]], values[change[0] + 1]
    trials = np.repeat(start[None, :], 2, axis=0)
    trials[:, index] = (low, high)
    evaluation = optimize.evaluate(trials, spec, table_set)
    return evaluation, evaluation.slack[:, column(evaluation, name, corner, load)]


CONSTRAINTS = [
    ("dc_gain", "fs_cold", None, "load2_ratio", 0.990, 0.995),
    ("mismatch:r2", "ff_cold", None, "load2_ratio", 0.994, 1.0),
    ("mismatch:r1", "tt", None, "load1_ratio", 0.9, 1.05),
    ("phase_margin", "sf_hot", 20.0, "load1_ratio", 0.7, 0.85),
    ("gbw", "ss_hot", 5.0, "pair_w", 40.0, 280.0),
    ("bound_24", "ss_hot", None, "load1_ratio", 0.8, 0.98),
    ("saturation:driver", "ss_cold", None, "casdiode_w", 2.0, 30.0),
]


@pytest.mark.parametrize("name, corner, load, variable, low, high, base", [c + (None,) for c in CONSTRAINTS] + [
    # The outline grows with the side of Cc; a narrower pair than the start's leaves room to cross
    ("area", "", None, "cc_side", 8.0, 30.0, {"pair_w": 160.0}),
])
def test_constraint_just_inside_and_past(spec, table_set, name, corner, load, variable, low, high, base):
    evaluation, slack = crossing(spec, table_set, variable, low, high, name, corner, load, base)
    print(f"{name} at {corner}: {variable} moves the slack from {slack[0]:+.4f} to {slack[1]:+.4f}")
    assert min(slack) < 0 <= max(slack)

    # The two sizings differ by no more than one step of the drawing grid
    design = evaluation.design
    for group in design.finger:
        for values in (design.finger[group], design.l[group]):
            assert abs(values[0] - values[1]) <= optimize.GRID_UM + 1e-9, group


def test_supply_current_just_inside_and_past(spec, table_set):
    # A finger of the first-stage tail adds 10 uA, past the 380 uA that the guard band leaves
    trials = np.stack([with_value(spec, tail1_fingers=27), with_value(spec, tail1_fingers=28)])
    evaluation = optimize.evaluate(trials, spec, table_set)
    slack = evaluation.slack[:, column(evaluation, "supply_current", "ff_cold")]
    current = evaluation.figures["ff_cold"]["supply_ua"]
    print(f"supply at ff_cold: {current[0]:.1f} uA and {current[1]:.1f} uA against 380 uA")
    assert current[0] <= 380 < current[1]
    assert slack[0] >= 0 > slack[1]


def test_mismatch_accepts_the_first_sizing(spec, table_set):
    # The designed gm9a - gm9b of the first sizing lies below its 4.5 sigma, yet 1/R2 stays positive
    evaluation = optimize.evaluate(spec.start[None, :], spec, table_set)
    slack = evaluation.slack[0, column(evaluation, "mismatch:r2", "tt")]
    print(f"mismatch of R2 at tt for the first sizing: slack {slack:+.3f}")
    assert slack > 0


# Whole runs on the committed slice

def test_small_optimisation_meets_its_own_constraints(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = optimize.load_spec(ROOT / "tests" / "cases" / "optimize" / "spec_slice.toml")
    table_set = tables.Tables(spec.tables)
    print(f"sizing on the slice, {spec.generations} generations")
    start = optimize.evaluate(spec.start[None, :], spec, table_set)
    assert np.all(start.slack >= 0), "the start of the slice's search must be feasible for this test to mean anything"
    x, evaluation = optimize.size(spec, table_set)
    again = optimize.evaluate(x[None, :], spec, table_set)
    assert np.all(again.slack >= 0)
    assert again.area_um2[0] <= start.area_um2[0]

    # The file it writes is a sizing that the loader takes, and says how it was made
    text = optimize.sizing_text(spec, evaluation, "boxsizer size tests/cases/optimize/spec_slice.toml")
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    from boxsizer import sizing
    loaded = sizing.load(path)
    assert loaded.groups["load1a"].fingers == loaded.groups["load1b"].fingers
    assert "Generated by `boxsizer size tests/cases/optimize/spec_slice.toml`" in text.splitlines()[0]


def test_specification_that_cannot_be_met(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = (ROOT / "tests" / "cases" / "optimize" / "spec_slice.toml").read_text()
    path = tmp_path / "spec.toml"
    path.write_text(text.replace("gain_db = 3.0", "gain_db = 19.0").replace("polish_iterations = 5", "polish_iterations = 0"))
    spec = optimize.load_spec(path)
    with pytest.raises(optimize.NoSizing, match=r"(?s)no sizing meets.*dc_gain at tt"):
        optimize.size(spec, tables.Tables(spec.tables))


def test_size_command_exits_non_zero_when_nothing_fits(tmp_path, monkeypatch, capsys):
    from boxsizer import cli
    monkeypatch.chdir(ROOT)
    text = (ROOT / "tests" / "cases" / "optimize" / "spec_slice.toml").read_text()
    path = tmp_path / "spec.toml"
    path.write_text(text.replace("gain_db = 3.0", "gain_db = 19.0").replace("polish_iterations = 5", "polish_iterations = 0"))
    output = tmp_path / "sizing.toml"
    assert cli.main(["size", str(path), "-o", str(output)]) == 1
    assert "dc_gain at tt" in capsys.readouterr().err
    assert not output.exists()
