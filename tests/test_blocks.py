# Block modules and the search that takes any block

import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest

from boxsizer import blocks, optimize, sizing, tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blocks"
PCF_SPEC = ROOT / "tests" / "cases" / "optimize" / "spec_slice.toml"
TOY_SPEC = CASES / "toy_amp.toml"


@pytest.fixture
def toy_blocks(monkeypatch):
    """The block modules of the package and the test blocks written in tests/cases/blocks."""
    monkeypatch.setattr(blocks, "__path__", [*blocks.__path__, str(CASES)])
    monkeypatch.chdir(ROOT)


def spec_with(tmp_path, source, edit):
    text = edit(Path(source).read_text())
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


# Second block

def test_second_block_is_sized_by_the_same_search(toy_blocks):
    spec = optimize.load_spec(TOY_SPEC)
    table_set = tables.Tables(spec.tables)
    lines = []
    best, evaluation = optimize.size(spec, table_set, report=lines.append)
    print("\n".join(lines))
    assert spec.block.NAME == "toy_amp"
    assert lines[0].startswith("size: differential evolution of toy_amp over 2 variables")
    assert sum(line.startswith("size: generation") for line in lines) == spec.generations
    assert np.all(evaluation.slack[0] >= 0)

    # Brute force over a fine grid: the search must come within 10 % of the least feasible area,
    # as the polish keeps some slack on every constraint for the steps of the drawing grid
    lengths = np.arange(0.45, 10.0, 0.05)
    widths = np.exp(np.linspace(np.log(1.0), np.log(200.0), 200))
    grid = np.array([(l, w) for l in lengths for w in widths])
    found = optimize.evaluate(grid, spec, table_set)
    feasible = np.all(found.slack >= 0, axis=-1)
    least = found.area_um2[feasible].min()
    print(f"toy_amp: search {evaluation.area_um2[0]:.2f} um2, least on a grid of {len(grid)} points {least:.2f} um2")
    assert evaluation.area_um2[0] <= 1.10 * least


def test_spec_without_block_is_refused(tmp_path):
    path = spec_with(tmp_path, PCF_SPEC, lambda text: text.replace('block = "pcf_ota"\n', ""))
    with pytest.raises(optimize.SpecError, match=r"block: no block is named; the tool knows classab_buffer, pcf_ota"):
        optimize.load_spec(path)


def test_unknown_block_is_refused(tmp_path):
    path = spec_with(tmp_path, PCF_SPEC, lambda text: text.replace('block = "pcf_ota"', 'block = "noblock"'))
    with pytest.raises(optimize.SpecError, match=r"block: 'noblock' is no block of the tool, which knows classab_buffer, pcf_ota"):
        optimize.load_spec(path)


def test_block_without_a_part_is_refused(tmp_path, monkeypatch):
    # A copy of the test block without its evaluation at one corner
    folder = tmp_path / "blocks"
    shutil.copytree(CASES / "toy_amp", folder / "toy_lacking")
    source = folder / "toy_lacking" / "__init__.py"
    text = source.read_text().replace("def evaluate_corner(", "def unused_evaluation(")
    source.write_text(text.replace('NAME = "toy_amp"', 'NAME = "toy_lacking"'))
    monkeypatch.setattr(blocks, "__path__", [*blocks.__path__, str(folder)])
    monkeypatch.chdir(ROOT)
    path = spec_with(tmp_path, TOY_SPEC, lambda text: text.replace('block = "toy_amp"', 'block = "toy_lacking"'))
    with pytest.raises(optimize.SpecError, match=r"block: the block module toy_lacking lacks evaluate_corner"):
        optimize.load_spec(path)


# Population against members

@pytest.fixture(scope="module")
def pcf_spec():
    return optimize.load_spec(PCF_SPEC)


@pytest.fixture(scope="module")
def population(pcf_spec):
    return optimize.first_population(pcf_spec)[:24]


def test_population_agrees_with_each_member_alone(pcf_spec, population):
    table_set = tables.Tables(pcf_spec.tables)
    corner = pcf_spec.corners[0]
    block = pcf_spec.block
    together, record = block.evaluate_corner(block.decode(population, pcf_spec), pcf_spec, table_set, corner)
    print(f"{len(population)} candidates at {corner.name}, {len(together)} constraints each")
    for index, member in enumerate(population):
        alone, alone_record = block.evaluate_corner(block.decode(member[None, :], pcf_spec), pcf_spec, table_set, corner)
        for (name, load, values), (_, _, single) in zip(together, alone):
            assert values[index] == single[0], f"candidate {index}, {name} at {load}: {values[index]!r} != {single[0]!r}"
        assert record["gain_db"][index] == alone_record["gain_db"][0]


def test_worst_corner_with_corners_in_both_orders(pcf_spec, population, tmp_path):
    # Two corners on the slice's tables that differ in supply, so that their slack differs
    shutil.copy(pcf_spec.tables / "tt_27.npz", tmp_path / "tt_27.npz")
    (tmp_path / "index.toml").write_text("".join(f'[corner.{name}]\nfile = "tt_27.npz"\nprocess = "tt"\ntemp = 27\n\n'
                                                 for name in ("tt", "tt_low")))
    table_set = tables.Tables(tmp_path)
    tt = pcf_spec.corners[0]
    low = dataclasses.replace(tt, name="tt_low", vdd=3.0)
    candidates = np.concatenate([pcf_spec.start[None, :], population[:3]])
    found = []
    for corners in ([tt, low], [low, tt]):
        spec = dataclasses.replace(pcf_spec, corners=corners)
        evaluation = optimize.evaluate(candidates, spec, table_set)
        found.append([evaluation.worst(index) for index in range(len(candidates))])
        print(f"corners {[corner.name for corner in corners]}: {found[-1]}")
    for first, second in zip(*found):
        assert first == second

    # The start binds at one corner only, which must be the one named
    evaluation = optimize.evaluate(candidates[:1], dataclasses.replace(pcf_spec, corners=[tt, low]), table_set)
    name, corner, load, slack = evaluation.worst(0)
    other = "tt" if corner == "tt_low" else "tt_low"
    same = [column for column, label in enumerate(evaluation.labels) if label == (name, other, load)]
    assert same and evaluation.slack[0, same[0]] > slack
    assert slack == np.min(evaluation.slack[0])


# Single against double precision

def near_the_committed_sizing(spec, count, seed=7):
    """A fixed draw around the committed sizing of pcf_ota, close enough that many candidates hold."""
    loaded = sizing.load(ROOT / "designs" / "pcf_ota" / "sizing.toml")
    group = loaded.groups
    found = {"pair_l": group["pair"].l_um, "pair_w": group["pair"].w_um, "load1_l": group["load1a"].l_um,
             "load1a_w": group["load1a"].w_um, "load1_ratio": group["load1b"].w_um / group["load1a"].w_um,
             "driver_l": group["driver"].l_um, "driver_w": group["driver"].w_um, "cascode_l": group["cascode"].l_um,
             "cascode_w": group["cascode"].w_um, "load2_l": group["load2a"].l_um, "load2a_w": group["load2a"].w_um,
             "load2_ratio": group["load2b"].w_um / group["load2a"].w_um, "mirror_l": group["ref"].l_um,
             "mirror_finger": group["ref"].finger_width_um, "casdiode_l": group["casdiode"].l_um,
             "casdiode_w": group["casdiode"].w_um, "cc_side": loaded.cc_w_um,
             "tail1_fingers": group["tail1"].fingers, "tail2_fingers": group["tail2"].fingers}
    centre = np.array([found[name] for name in spec.names])
    rng = np.random.default_rng(seed)
    kinds = np.array([variable.kind for variable in spec.variables])
    spread = np.where(kinds == "size", 0.03, 0.0)
    draw = centre * np.exp(rng.uniform(-1, 1, (count, len(centre))) * spread)
    ratio = kinds == "ratio"
    draw[:, ratio] = centre[ratio] + rng.uniform(-0.3, 0.3, (count, int(ratio.sum()))) * (1 - centre[ratio])
    return draw


def test_single_precision_picks_the_same_feasible_set(monkeypatch):
    # Evaluate a fixed draw once as the tool does and once with the logs of the nodes and the
    # width correction in double precision, the data being the stored single-precision tables
    spec = optimize.load_spec(ROOT / "designs" / "pcf_ota" / "spec.toml")
    draw = near_the_committed_sizing(spec, 200)
    single = optimize.evaluate(draw, spec, tables.Tables(ROOT / spec.tables))

    exact_correction = tables.Device.width_correction
    monkeypatch.setattr(tables, "logarithm", lambda values: np.log(np.maximum(np.asarray(values, dtype=float), tables.TINY)))
    monkeypatch.setattr(tables.Device, "width_correction",
                        lambda self, table, corner: tuple(np.asarray(part, dtype=float) for part in exact_correction(self, table, corner)))
    double = optimize.evaluate(draw, spec, tables.Tables(ROOT / spec.tables))

    least_single, least_double = single.slack.min(axis=-1), double.slack.min(axis=-1)
    differ = np.nonzero((least_single >= 0) != (least_double >= 0))[0]
    print(f"{len(draw)} candidates: {int(np.sum(least_single >= 0))} feasible in single precision, "
          f"{int(np.sum(least_double >= 0))} in double; largest slack difference "
          f"{np.max(np.abs(single.slack - double.slack)):.3g}")
    for index in differ:
        print(f"candidate {index} differs: least slack {least_single[index]:+.3g} single, {least_double[index]:+.3g} double")
    assert all(abs(least_single[index]) < 1e-4 for index in differ)


# Inputs that the reader refuses

def test_configuration_cannot_give_a_locked_row_again(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "dc_gain"\nfigure = "ac.gain_db"\nmin = 60\nat = {cload = "5p"}\n')
    path = spec_with(tmp_path, PCF_SPEC, lambda text: text.replace('config = "tests/cases/optimize/limits_tt.toml"',
                                                                 f'config = "{config}"'))
    with pytest.raises(optimize.SpecError, match=r"config.toml: spec.dc_gain: is given again, after"):
        optimize.load_spec(path)


@pytest.mark.parametrize("text, field", [('spec = ["dc_gain"]\n', r"spec\[0\]: is not a table"),
                                         ('corner = ["tt"]\n', r"corner\[0\]: is not a table")])
def test_entry_that_is_not_a_table_is_refused(tmp_path, text, field):
    config = tmp_path / "config.toml"
    config.write_text(text)
    path = spec_with(tmp_path, PCF_SPEC, lambda spec: spec.replace('config = "tests/cases/optimize/limits_tt.toml"',
                                                                 f'config = "{config}"'))
    with pytest.raises(optimize.SpecError, match=field):
        optimize.load_spec(path)


def test_guard_that_is_not_a_table_is_refused(tmp_path):
    path = spec_with(tmp_path, PCF_SPEC, lambda text: text.replace('block = "pcf_ota"\n', 'block = "pcf_ota"\nguard = 3\n')
                                                          .replace("[guard]\n", "[unused]\n"))
    with pytest.raises(optimize.SpecError, match=r"guard: is not a table"):
        optimize.load_spec(path)


def test_corner_without_input_common_mode_names_its_file(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "tests" / "cases" / "optimize" / "limits_tt.toml").read_text().replace("params = {vicm = 1.0}", ""))
    path = spec_with(tmp_path, PCF_SPEC, lambda text: text.replace("tests/cases/optimize/limits_tt.toml", str(limits)))
    with pytest.raises(optimize.SpecError, match=r"limits.toml: corner\[0\].params.vicm: missing"):
        optimize.load_spec(path)


def test_polish_holds_a_ratio_that_starts_at_one(pcf_spec):
    # A ratio at its upper bound has an empty box; it must stay there, not move up to 2
    start = pcf_spec.start.copy()
    index = pcf_spec.names.index("load2_ratio")
    start[index] = 1.0
    lines = []
    polished = optimize.polish(start, pcf_spec, tables.Tables(pcf_spec.tables), 1000.0, lines.append, 2)
    print("\n".join(lines))
    low, high = optimize.bounds_of(pcf_spec)
    assert polished is not None
    assert polished[index] == 1.0
    assert np.all(polished >= low - 1e-12) and np.all(polished <= high + 1e-12)


def test_datasheet_of_a_block_without_its_rows_is_refused(monkeypatch):
    from boxsizer import datasheet
    from boxsizer.blocks.pcf_ota import topology

    monkeypatch.delattr(topology, "GAIN_ROW")
    cases = ROOT / "tests" / "cases" / "datasheet"
    with pytest.raises(datasheet.DatasheetError, match=r"the topology of pcf_ota lacks GAIN_ROW"):
        datasheet.build(cases / "run", cases / "pcf_ota.toml")


@pytest.mark.parametrize("module", ["optimize", "sizing", "schematic", "layout", "datasheet", "area", "cli", "tables",
                                    "ngspice", "openvaf", "plot"])
def test_shared_modules_name_no_block(module):
    """The modules that every block goes through take each block from its package, by the name in its files."""
    text = (ROOT / "boxsizer" / f"{module}.py").read_text()
    for name in blocks.names():
        assert name not in text, f"boxsizer/{module}.py names {name}"
