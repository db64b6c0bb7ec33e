# Optimiser of pcf_ota

import dataclasses
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from boxsizer import optimize, tables
from boxsizer.blocks import pcf_ota
from boxsizer.blocks.pcf_ota import bias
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
        x[pcf_ota.NAMES.index(name)] = value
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
    design = pcf_ota.decode(x, spec)
    assert design.fingers["load1a"][0] == design.fingers["load1b"][0]
    for group in ("load1a", "load1b", "load2a", "load2b", "pair", "tail1"):
        steps = design.finger[group][0] / optimize.GRID_UM
        assert steps == pytest.approx(round(steps), abs=1e-6), group


def test_pair_is_never_one_wide_finger(spec):
    design = pcf_ota.decode(with_value(spec, pair_w=40.0), spec)
    assert design.fingers["pair"][0] >= spec.min_pair_fingers
    assert design.finger["pair"][0] <= spec.max_finger_um


def test_mirror_finger_below_the_bus_room_is_refused(spec):
    need = pcf_ota.bus_needs(spec)["tail1"]
    inside = pcf_ota.decode(with_value(spec, mirror_finger=need), spec)
    past = pcf_ota.decode(with_value(spec, mirror_finger=need - optimize.GRID_UM), spec)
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
    index = pcf_ota.NAMES.index(variable)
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


# Mismatch rule against a hand figure

SIGMAS = 4.5
KIT_MODELS = Path("ihp-sg13g2", "libs.tech", "ngspice", "models")


def kit_mismatch(device):
    """One-sigma delvto (V um) and factuo (um) coefficients of a device, read from the kit's own files."""
    folder = Path(os.environ["PDK_ROOT"]) / KIT_MODELS
    values = (folder / "sg13g2_moshv_mismatch.lib").read_text()
    instances = (folder / "sg13g2_moshv_mod_mismatch.lib").read_text()
    name = device.replace("sg13_", "sg13g2_")
    found = {}
    for parameter, nominal in (("delvto", "0"), ("factuo", "1")):
        # Every instance of the device must draw agauss(nominal, coefficient/sqrt(m*l*w*1e12), 1),
        # whose one sigma is the coefficient over sqrt(W L) with W and L in um
        drawn = re.findall(rf"{parameter}='agauss\(([^']*{name}_{parameter}_mm[^']*)\)'", instances)
        expected = f"{nominal}, {name}_{parameter}_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1)"
        assert drawn and all(form == expected for form in drawn), f"{parameter} of {name} is drawn as {drawn}"
        match = re.search(rf"^\.param\s+{name}_{parameter}_mm\s*=\s*(\S+)\s*$", values, re.MULTILINE)
        assert match, f"the kit gives no {name}_{parameter}_mm"
        found[parameter] = float(match[1])
    print(f"{name}: delvto {found['delvto']} V um, factuo {found['factuo']} um over sqrt(W L)")
    return found


def hand_gm_sigma(table_set, group, design, point, coefficients, step=0.01):
    """One sigma of gm of one load half at its held VGS, from the kit's two mismatch terms.

    With W the whole width of the half and W, L in um:
      sigma_vth = delvto / sqrt(W L), and a threshold shift at a held VGS moves gm as the
        opposite shift of VGS, so sigma_gm,vth = dgm/dVGS * sigma_vth
      sigma_beta / beta = factuo / sqrt(W L), and factuo scales the mobility, so gm at a held bias
        moves in proportion, sigma_gm,beta = gm * sigma_beta / beta
      sigma_gm = sqrt(sigma_gm,vth^2 + sigma_gm,beta^2)
    An ngspice op run of sg13_hv_nmos on the tt models (W = L = 14 um, 2 fingers, VGS = VDS = 1.23 V)
    gave both: delvto of +2 mV moved gm as VGS 2 mV lower did, within 0.01 %, and factuo of 1.002
    raised gm by 0.200 %.
    """
    device = tables.Device(table_set, "sg13_hv_nmos", "tt")
    w, l, finger = design.w[group], design.l[group], design.finger[group]
    values = point.devices[group]
    area = np.sqrt(w * l)

    # Take the slope of gm over VGS as a central difference on the table at the half's own finger width
    upper, lower = (device.at(l, values["vgs"] + offset, values["vds"], values["vsb"], ("gm",), finger_um=finger)["gm"] * w
                    for offset in (step, -step))
    slope = (upper - lower) / (2 * step)
    return np.sqrt((slope * coefficients["delvto"] / area) ** 2 + (values["gm"] * coefficients["factuo"] / area) ** 2)


def hand_conductance(stage, point):
    """1/R1 or 1/R2 of one side from the operating point, equations (1) and (2) of "High gain two-stage
    amplifier with positive capacitive feedback compensation"."""
    d = point.devices
    if stage == "r1":
        return d["pair"]["gds"] + d["load1a"]["gds"] + d["load1b"]["gds"] + d["load1a"]["gm"] - d["load1b"]["gm"]
    gds5, gds7 = d["driver"]["gds"], d["cascode"]["gds"]
    cascode = 1 / (1 / gds7 + (1 + (d["cascode"]["gm"] + d["cascode"]["gmb"]) / gds7) / gds5)
    return cascode + d["load2a"]["gds"] + d["load2b"]["gds"] + d["load2a"]["gm"] - d["load2b"]["gm"]


def only_crossing(values, what):
    """Index of the last value at or above zero, where the values fall through zero once."""
    signs = values >= 0
    changes = np.nonzero(signs[:-1] != signs[1:])[0]
    assert signs[0] and not signs[-1] and changes.size == 1, f"{what} does not fall through zero once: {values}"
    return int(changes[0])


# The limit of R1 of the first sizing lies at equal halves, past the search's bound of 0.98 on
# load1_ratio. evaluate takes any ratio, so the scan goes there.
@pytest.mark.parametrize("stage, first, second, devices, ratio, width, low, high", [
    ("r1", "load1a", "load1b", ("M3a", "M3b"), "load1_ratio", "load1a_w", 3.60, 4.10),
    ("r2", "load2a", "load2b", ("M9a", "M9b"), "load2_ratio", "load2a_w", 6.85, 7.05),
])
def test_mismatch_limit_matches_the_hand_spread(spec, table_set, stage, first, second, devices, ratio, width, low, high):
    assert spec.mismatch_sigma == SIGMAS
    coefficients = kit_mismatch("sg13_hv_nmos")
    tt = dataclasses.replace(spec, corners=[corner for corner in spec.corners if corner.name == "tt"])
    corner = tt.corners[0]

    # Step the finger of the b half over the grid, the a half held
    start = pcf_ota.decode(spec.start[None, :], spec)
    own = spec.start[pcf_ota.NAMES.index(width)] / start.fingers[first][0]
    fingers = np.arange(round(low / optimize.GRID_UM), round(high / optimize.GRID_UM) + 1) * optimize.GRID_UM
    trials = np.repeat(spec.start[None, :], len(fingers), axis=0)
    trials[:, pcf_ota.NAMES.index(ratio)] = fingers / own
    design = pcf_ota.decode(trials, spec)
    assert np.allclose(design.finger[second], fingers, atol=1e-9)
    assert np.all(design.finger[first] == start.finger[first][0])
    assert np.all(design.fingers[second] == design.fingers[first])

    # Shift the conductance by hand at every step
    point = bias.operating_point(table_set, corner.name, design.sizes(), spec.ibias_ua * 1e-6, corner.vdd, corner.params["vicm"])
    conductance = hand_conductance(stage, point)
    spread = np.hypot(*(hand_gm_sigma(table_set, group, design, point, coefficients) for group in (first, second)))
    shifted = conductance - SIGMAS * spread
    inside = only_crossing(shifted, f"hand 1/{stage.upper()}")
    widths = design.w[second] / design.w[first]
    print(f"{stage}: by hand 1/{stage.upper()} holds to W({devices[1]})/W({devices[0]}) = {widths[inside]:.4f} "
          f"(finger {fingers[inside]:.2f} um), 4.5 sigma of the gm difference {SIGMAS * spread[inside] * 1e6:.3f} uS "
          f"against {conductance[inside] * 1e6:.3f} uS")

    # Read the tool's slack at the same steps, with no grid-step term
    evaluation = optimize.evaluate(trials, tt, table_set, smooth=False)
    slack = evaluation.slack[:, column(evaluation, f"mismatch:{stage}", "tt")]
    crossed = only_crossing(slack, f"mismatch:{stage}")
    print(f"{stage}: the tool holds to finger {fingers[crossed]:.2f} um, slack {slack[crossed]:+.4f} then {slack[crossed + 1]:+.4f}")
    assert abs(crossed - inside) <= 1

    # Compare the shift that the slack implies with the hand figure
    applied = conductance - slack * np.abs(conductance)
    print(f"{stage}: shift of the tool over the hand figure {np.min(applied / (SIGMAS * spread)):.5f} "
          f"to {np.max(applied / (SIGMAS * spread)):.5f}")
    assert applied == pytest.approx(SIGMAS * spread, rel=0.02)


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
    text = pcf_ota.sizing_text(spec, evaluation, "boxsizer size tests/cases/optimize/spec_slice.toml")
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
