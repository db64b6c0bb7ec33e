# classab_buffer as a block of the sizing tool: its loop model against ngspice, its constraints
# and its input

import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest

from boxsizer import classab, optimize, sizing, tables
from boxsizer.blocks.classab_buffer import loop, search
from tests.test_classab import BENCHES, NETLIST, SIZING, TABLES, corners, needs_build, simulate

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


def model_inputs(table_set, sizing_path, name, vin):
    """Small-signal values and compensation capacitance of a sizing at a corner and input level."""
    loaded = sizing.load(sizing_path)
    corner = corners()[name]
    groups = {group: classab.Group(table_set, name, sized) for group, sized in loaded.groups.items()}
    guesses = classab.mirror_guesses(loaded.groups, loaded.ibias_ua * 1e-6, loaded.topology)
    point = classab.operating_point(groups, loaded.ibias_ua * 1e-6, corner.vdd, vin, (vin - corner.vdd / 2) / 1e4, guesses)
    return loop.small_signal(groups, point), optimize.capacitor(corner, loaded.cc_w_um)


def model_values(table_set, name, vin_level, sizing_path=SIZING):
    """The same at an input level of the rows (-1, 0 or 1)."""
    vdd = corners()[name].vdd
    return model_inputs(table_set, sizing_path, name, vdd / 2 + vin_level * (vdd / 2 - 0.5))


def agrees(model, bench):
    """The issue's test of the loop model: margin within 3 degrees and GBW within 10 percent."""
    return (abs(model[0] - bench["pm_deg"]) <= MARGIN_DEG
            and abs(model[1] / 1e6 - bench["gbw_mhz"]) <= GBW_SHARE * bench["gbw_mhz"])


POINTS = [("tt", 0, "50p"), ("tt", -1, "2p"), ("fs_cold", 0, "50p")]


@needs_build
@pytest.mark.parametrize("name, level, load", POINTS)
def test_loop_model_agrees_with_the_ac_bench(table_set, name, level, load):
    values, cm = model_values(table_set, name, level)
    model = loop.margin_and_gbw(loop.loop_gain(values, cm, 1e4, float(load[:-1]) * 1e-12))
    bench = simulate(BENCHES / "ac.sp", corners()[name], ("pm_deg", "gbw_mhz"), inlevel=level, cload=load)
    print(f"{name} inlevel={level} {load}: model {float(model[0]):.2f} deg {float(model[1]) / 1e6:.3f} MHz, "
          f"bench {bench['pm_deg']:.2f} deg {bench['gbw_mhz']:.3f} MHz")
    assert agrees((float(model[0]), float(model[1])), bench)


def swapped_agrees(table_set, sizing_path, netlist, name, level, load):
    """Whether a model of the sizing with the two pairs' values swapped passes the comparison."""
    corner = corners()[name]
    values, cm = model_values(table_set, name, level, sizing_path)
    values["npair"], values["ppair"] = values["ppair"], values["npair"]
    model = loop.margin_and_gbw(loop.loop_gain(values, cm, 1e4, float(load[:-1]) * 1e-12))
    bench = simulate(BENCHES / "ac.sp", corner, ("pm_deg", "gbw_mhz"), netlist, inlevel=level, cload=load)
    print(f"{name} inlevel={level} {load}: swapped model {float(model[0]):.2f} deg {float(model[1]) / 1e6:.3f} MHz, "
          f"bench {bench['pm_deg']:.2f} deg {bench['gbw_mhz']:.3f} MHz")
    return agrees((float(model[0]), float(model[1])), bench)


# At 0.5 V only the PMOS pair conducts, so a model that takes the NMOS pair's values there is
# caught: on the committed sizing at ff_cold with 50 pF, and on the sizing before
# margin_all_levels, whose pairs differ more, at tt with 2 pF
SWAPPED_POINTS = [("committed", "ff_cold", -1, "50p"), ("unstable", "tt", -1, "2p")]


@needs_build
@pytest.mark.parametrize("which, name, level, load", SWAPPED_POINTS)
def test_loop_model_with_the_pairs_swapped_fails_the_comparison(table_set, which, name, level, load):
    sizing_path, netlist = (SIZING, NETLIST) if which == "committed" else (UNSTABLE_SIZING, UNSTABLE_NETLIST)
    assert not swapped_agrees(table_set, sizing_path, netlist, name, level, load)


# Listed miss: the committed sizing draws both tails at 7.5 uA, so at tt with 2 pF the swapped
# model reads 84.5 degrees and 3.871 MHz against the bench's 87.5 degrees and 3.836 MHz, inside
# the comparison's 3 degrees and 10 percent
@needs_build
@pytest.mark.xfail(strict=False, raises=AssertionError, reason="listed miss: on the committed sizing the swapped pairs "
                   "move the margin at tt, 0.5 V, 2 pF by 2.9 degrees, inside the comparison's bounds")
def test_loop_model_with_the_pairs_swapped_fails_the_comparison_at_tt_with_2_pf(table_set):
    assert not swapped_agrees(table_set, SIZING, NETLIST, "tt", -1, "2p")


def test_loop_gains_of_every_load_equal_the_solution_with_the_load_in_place(table_set):
    """One solution without the load capacitor, scaled for each load, against a solution per load."""
    values, cm = model_values(table_set, "ff_cold", 0)
    loads = np.array([2e-12, 10e-12, 50e-12])
    every = loop.loop_gains(values, cm, 1e4, loads)
    for index, load in enumerate(loads):
        direct = loop.loop_gain(values, cm, 1e4, load)
        assert np.max(np.abs(every[..., index, :] - direct) / np.abs(direct)) < 1e-9


def gain_of(magnitude_db, phase_deg):
    return 10 ** (np.asarray(magnitude_db) / 20) * np.exp(1j * np.radians(phase_deg))


def two_falls(first_phase, second_phase):
    """A loop gain on the model's frequencies that falls through 0 dB near 1 MHz, rises to +3 dB
    near 30 MHz and falls again, with the phase of each fall given."""
    frequencies = loop.FREQUENCIES
    decades = np.log10(frequencies)
    magnitude = np.interp(decades, [1, 6, 7, 7.5, 8, 9.5], [120, -1, -6, 3, -10, -40])
    phase = np.interp(decades, [1, 5.9, 6.1, 7.4, 7.55, 8.1, 9.5],
                      [-90, first_phase, first_phase, -120, second_phase, second_phase, -250])
    return gain_of(magnitude, phase)


@pytest.mark.parametrize("first, second, least", [(-150, -100, 30), (-100, -150, 30)])
def test_the_least_margin_over_every_fall_is_taken_in_either_order(first, second, least):
    margin, unity, peak = loop.loop_figures(two_falls(first, second)[None, :])
    assert margin[0] == pytest.approx(least, abs=0.5)
    assert unity[0] == pytest.approx(10 ** (1 + 5 * 120 / 121), rel=0.05)
    assert peak[0] == pytest.approx(3.0, abs=0.3)


@pytest.mark.parametrize("low, high", [(-2.0, -6.0), (-6.0, -2.0)])
def test_the_greatest_local_maximum_above_the_first_fall_is_taken_in_either_order(low, high):
    """Two bumps below 0 dB past a crossing near 1 MHz; the greatest one is the peak."""
    decades = np.log10(loop.FREQUENCIES)
    magnitude = np.interp(decades, [1, 6, 7, 7.3, 7.6, 8, 8.3, 9.5], [120, -1, -10, low, -12, -15, high, -40])
    margin, unity, peak = loop.loop_figures(gain_of(magnitude, np.full(decades.shape, -100.0))[None, :])
    assert peak[0] == pytest.approx(max(low, high), abs=0.3)
    assert margin[0] == pytest.approx(80.0, abs=0.1)


@pytest.mark.parametrize("bump, falls", [(0.1, 2), (-0.1, 1)])
def test_a_bump_just_past_0_db_is_a_second_fall(bump, falls):
    """A bump just above 0 dB falls a second time, with the margin of its phase there; one just
    below is a peak of that height and leaves the first fall's margin."""
    decades = np.log10(loop.FREQUENCIES)
    magnitude = np.interp(decades, [1, 6, 7, 7.5, 8, 9.5], [120, -1, -6, bump, -10, -40])
    phase = np.where(decades < 7, -100.0, -200.0)
    margin, _, peak = loop.loop_figures(gain_of(magnitude, phase)[None, :])
    assert peak[0] == pytest.approx(bump, abs=0.05)
    assert margin[0] == pytest.approx(-20.0 if falls == 2 else 80.0, abs=0.1)


def test_a_loop_without_a_local_maximum_has_no_peak():
    gain = 1000 / (1 + 1j * loop.FREQUENCIES / 1e3)
    assert loop.loop_figures(gain[None, :])[2][0] == loop.NO_PEAK_DB


UNSTABLE_SIZING = ROOT / "tests" / "cases" / "classab_buffer" / "unstable_sizing.toml"
UNSTABLE_NETLIST = ROOT / "tests" / "cases" / "classab_buffer" / "unstable_follower.spice"


def model_at(table_set, sizing_path, name, vin, load):
    """The loop model's margin, unity-gain frequency and peak of a sizing at one level and load."""
    values, cm = model_inputs(table_set, sizing_path, name, vin)
    return [float(figure) for figure in loop.loop_figures(loop.loop_gain(values, cm, 1e4, load))]


@needs_build
def test_the_loop_model_sees_the_second_crossing_of_the_follower_that_oscillates(table_set):
    """The sizing before margin_all_levels at ff_cold_wcs, 1.15 V and 10 pF: the bench falls twice,
    the second time with a negative margin, and the model's peak lies above 0 dB within 15
    percent of that fall's frequency. On the committed sizing the model keeps the peak guard."""
    from tests.test_classab_benches import level_falls

    corner = corners()["ff_cold_wcs"]
    falls, _ = level_falls(UNSTABLE_NETLIST, corner, "10p", 1150)
    gain = loop.loop_gain(*model_inputs(table_set, UNSTABLE_SIZING, "ff_cold_wcs", 1.15), 1e4, 10e-12)
    margin, unity, peak = (float(figure) for figure in loop.loop_figures(gain))
    frequencies = loop.FREQUENCIES
    above = frequencies > unity * 1.5
    peak_at = frequencies[above][np.argmax(np.abs(gain[above]))]
    print(f"bench falls {[(round(f / 1e6, 1), round(m, 1)) for f, m in falls]}; model margin {margin:.1f} deg, "
          f"unity {unity / 1e6:.2f} MHz, peak {peak:.2f} dB at {peak_at / 1e6:.1f} MHz")
    assert len(falls) == 2 and falls[1][1] < 0
    assert peak > 0 and margin < 50
    assert peak_at == pytest.approx(falls[1][0], rel=0.15)
    guard = optimize.load_spec(SPEC).guard["peak_db"]
    assert model_at(table_set, SIZING, "ff_cold_wcs", 1.15, 10e-12)[2] <= -guard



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
    """The committed sizing in the variables of the search."""
    return search.variables_of(sizing.load(SIZING))


@pytest.fixture(scope="module")
def base(spec, table_set, committed):
    """The evaluation of the committed sizing with the input's own limits."""
    return optimize.evaluate(committed[None, :], spec, table_set)


def evaluate_at(spec, table_set, x, **limits):
    changed = dataclasses.replace(spec.settings, limits=dict(spec.settings.limits, **limits))
    return optimize.evaluate(np.atleast_2d(x), dataclasses.replace(spec, settings=changed), table_set)


def slack_of(evaluation, name):
    """The least slack of a row over its corners, loads and input levels."""
    columns = [index for index, label in enumerate(evaluation.labels) if label[0].split(":")[0] == name]
    assert columns, name
    return float(np.min(evaluation.slack[0, columns]))


@needs_build
@pytest.mark.parametrize("row", ["iq_max", "swing_high", "swing_low", "phase_margin_loads", "gbw_loads", "margin_all_levels"])
def test_a_sizing_just_past_a_limit_is_rejected_and_one_just_inside_is_kept(spec, table_set, committed, base, row):
    """Each row's limit is moved to 1 percent either side of what the sizing gives with its guard band."""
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
    elif name == "margin_all_levels":
        worst = min(float(r["pm_least_deg"][0]) for r in figures.values())
        edge = worst - guard["pm_deg"]
        inside, past = {name: edge - 0.01 * abs(edge)}, {name: edge + 0.01 * abs(edge)}
    else:
        worst = min(float(v[0]) for r in figures.values() for k, v in r.items() if k.startswith("gbw_mhz_"))
        edge = worst / (1 + guard["gbw_fraction"])
        inside, past = {name: edge * 0.99}, {name: edge * 1.01}
    assert slack_of(evaluate_at(spec, table_set, committed, **inside), name) >= 0
    assert slack_of(evaluate_at(spec, table_set, committed, **past), name) < 0


@needs_build
def test_a_peak_guard_just_past_the_sizing_is_rejected(spec, table_set, committed, base):
    """The guard is moved to 0.05 dB either side of the greatest peak of the committed sizing."""
    most = max(float(record["peak_most_db"][0]) for record in base.figures.values())
    for guard, holds in ((-most - 0.05, True), (-most + 0.05, False)):
        changed = dataclasses.replace(spec, guard=dict(spec.guard, peak_db=guard))
        found = optimize.evaluate(committed[None, :], changed, table_set)
        columns = [index for index, label in enumerate(found.labels) if label[0].startswith("loop_peak:")]
        assert (np.min(found.slack[0, columns]) >= 0) == holds


def test_the_levels_of_the_search_hold_each_distance_from_both_rails_once(spec):
    levels = search.all_levels(spec, 3.3)
    assert list(levels[:3]) == pytest.approx([0.5, 1.65, 2.8])
    assert sorted(levels[3:]) == pytest.approx(sorted(d for x in spec.from_rail_v for d in (x, 3.3 - x)))
    changed = dataclasses.replace(spec, settings=dataclasses.replace(spec.settings, from_rail_v=(0.5, 1.0, 1.5)))
    assert sorted(search.all_levels(changed, 3.0)) == pytest.approx([0.5, 1.0, 1.5, 2.0, 2.5])


@needs_build
def test_a_class_ab_share_just_past_the_sizing_is_rejected(spec, table_set, committed, base):
    """The least share of the branch in either class-AB transistor at rest, moved 1 percent either side."""
    least = min(float(record["ab_share"][0]) for record in base.figures.values())
    for scale, holds in ((0.99, True), (1.01, False)):
        changed = dataclasses.replace(spec.settings, class_ab_share=least * scale)
        found = optimize.evaluate(committed[None, :], dataclasses.replace(spec, settings=changed), table_set)
        columns = [index for index, label in enumerate(found.labels) if label[0] == "class_ab_share"]
        assert len(columns) == len(spec.corners)
        assert (np.min(found.slack[0, columns]) >= 0) == holds


@needs_build
def test_a_branch_that_carries_nothing_has_no_class_ab_share(spec, table_set, committed):
    """Sinks of 5 uA under a PMOS pair of 10 uA a side leave the summing branch no current, and the
    share is then none, not the ratio of two negative currents."""
    x = committed.copy()
    x[search.NAMES.index("sink_fingers")], x[search.NAMES.index("tailp_fingers")] = 2, 8
    found = optimize.evaluate(x[None, :], spec, table_set)
    assert all(float(record["ab_share"][0]) == 0 for record in found.figures.values())
    columns = [index for index, label in enumerate(found.labels) if label[0] == "class_ab_share"]
    assert np.all(found.slack[0, columns] == -1)


@needs_build
def test_a_saturation_margin_just_past_the_sizing_is_rejected(spec, table_set, committed, base):
    columns = [i for i, label in enumerate(base.labels) if label[0].startswith("saturation:")]
    least = float(np.min(base.slack[0, columns]))
    margin = spec.saturation_margin_v * (1 + least)
    for scale, holds in ((0.99, True), (1.01, False)):
        changed = dataclasses.replace(spec.settings, saturation_margin_v=margin * scale)
        found = optimize.evaluate(committed[None, :], dataclasses.replace(spec, settings=changed), table_set)
        assert (np.min(found.slack[0, columns]) >= 0) == holds


@needs_build
@pytest.mark.parametrize("levels", [(-1, 0, 1), (1, 0, -1), (0, 1, -1)])
def test_least_margin_and_gbw_levels_in_any_order(spec, table_set, committed, base, levels):
    """The least margin of the committed sizing is at VDD/2 and its least GBW at an end, whatever
    the order of the levels in the rows."""
    changed = dataclasses.replace(spec.settings, levels=levels)
    evaluation = optimize.evaluate(committed[None, :], dataclasses.replace(spec, settings=changed), table_set)
    record = evaluation.figures["tt"]
    assert search.least(record, "pm_deg")[0] == "mid"
    assert search.least(record, "gbw_mhz")[0] in ("low", "high")
    assert search.least(record, "gbw_mhz") == search.least(base.figures["tt"], "gbw_mhz")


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
    ("class_ab_share = 0.3", "", "design.class_ab_share"),
    ("class_ab_share = 0.3", "class_ab_share = 0.6", "design.class_ab_share"),
    ("peak_db = 3.0", "", "guard.peak_db"),
    ("peak_db = 3.0", "peak_db = 30.0", "guard.peak_db"),
    ("from_rail_v = [0.75, 1.0, 1.25]", "", "levels.from_rail_v"),
    ("from_rail_v = [0.75, 1.0, 1.25]", "from_rail_v = [0.75, 1.6]", "levels.from_rail_v"),
    ("from_rail_v = [0.75, 1.0, 1.25]", "from_rail_v = ['one']", "levels.from_rail_v"),
    ("[levels]\nfrom_rail_v = [0.75, 1.0, 1.25]", "", "levels"),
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


def test_a_margin_row_without_loads_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = tmp_path / "classab_buffer.toml"
    text = (ROOT / "signoff" / "classab_buffer.toml").read_text()
    config.write_text(text.replace('at = {cload = ["2p", "5p", "10p", "20p", "50p"]}', "", 1))
    path = spec_with(tmp_path, lambda t: t.replace('config = "signoff/classab_buffer.toml"', f'config = "{config}"'))
    with pytest.raises(optimize.SpecError, match=r"spec\.margin_all_levels\.at\.cload"):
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
