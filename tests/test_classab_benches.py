# Benches of classab_buffer: the loop-gain method of the ac bench, the margin at every level against a
# kicked transient, and the post script of the op bench

import importlib.util
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from boxsizer import ngspice
from tests.test_classab import BENCHES, CASES, NETLIST, corners, model_lines, needs_build, simulate

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = BENCHES / "iq_ratio.py"
SIZING_TEXT = """cell = "classab_buffer"

[predicted.tt]
supply_ua = 200.0

[predicted.ss_hot]
supply_ua = 100.0
"""


@needs_build
def test_loop_gain_with_the_loop_closed_for_dc_agrees_with_an_open_loop_run():
    """The ac bench's inductor and capacitor against an open loop at VDD/2 and 10 pF, at tt."""
    corner = corners()["tt"]
    bench = simulate(BENCHES / "ac.sp", corner, ("pm_deg", "gbw_mhz"), inlevel=0, cload="10p")
    open_loop = simulate(CASES / "open_loop.sp", corner, ("pm_deg", "gbw_mhz", "open_out_v", "closed_out_v"), cload="10p")
    assert open_loop["open_out_v"] == pytest.approx(open_loop["closed_out_v"], abs=1e-3)
    assert bench["pm_deg"] == pytest.approx(open_loop["pm_deg"], abs=0.5)
    assert bench["gbw_mhz"] == pytest.approx(open_loop["gbw_mhz"], rel=0.01)


def load_crossings():
    spec = importlib.util.spec_from_file_location("crossings", BENCHES / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def level_falls(netlist, corner, cload, level_mv):
    """Every fall (frequency in Hz, margin in degrees) of the ac_levels bench at one level, and the
    least margin over every level, from one run of the bench."""
    crossings = load_crossings()
    deck = BENCHES / "ac_levels.sp"
    text = ngspice.render_bench(deck, netlist, models=model_lines(corner), vdd=corner.vdd, cload=cload)
    with tempfile.TemporaryDirectory(prefix="ac-levels-") as folder:
        ngspice.batch(text, deck, folder, timeout=300)
        falls = crossings.falls(*crossings.read_loop(Path(folder) / f"loop_{level_mv}"))
        least = crossings.least_margin(folder, corner.vdd)
    return falls, least


def kicked(netlist, corner, cload, vin):
    """Peak-to-peak output in mV from 2.5 us to 3.5 us after a kick, and its frequency in Hz."""
    deck = CASES / "kick.sp"
    text = ngspice.render_bench(deck, netlist, models=model_lines(corner), vdd=corner.vdd, cload=cload, vin=vin)
    with tempfile.TemporaryDirectory(prefix="kick-") as folder:
        done = ngspice.batch(text, deck, folder, timeout=300)
        rows = [[float(value) for value in line.split()] for line in (Path(folder) / "kick_out").read_text().splitlines()]
    ring = ngspice.parse(done.stdout, ("ring_mv",), deck.name)["ring_mv"]

    # Count the rising passes through the middle of the window's swing
    times, values = [row[0] for row in rows], [row[1] for row in rows]
    middle = (max(values) + min(values)) / 2
    rises = [times[index] for index in range(1, len(values)) if values[index - 1] < middle <= values[index]]
    frequency = (len(rises) - 1) / (rises[-1] - rises[0]) if len(rises) > 2 else 0.0
    return ring, frequency


UNSTABLE = CASES / "unstable_follower.spice"


@needs_build
def test_a_negative_margin_at_a_later_fall_is_an_oscillation_at_that_frequency():
    """The follower as sized before this row, at ff_cold with 1.15 V and 10 pF: the bench reads a
    second fall with a negative margin, and a kicked transient keeps ringing near its frequency."""
    corner = corners()["ff_cold"]
    falls, least = level_falls(UNSTABLE, corner, "10p", 1150)
    print(f"ac_levels: falls at 1.15 V {[(round(f / 1e6, 2), round(m, 1)) for f, m in falls]}, least {least}")
    assert len(falls) == 2 and falls[-1][1] < 0
    assert least[0] < 0
    ring, frequency = kicked(UNSTABLE, corner, "10p", 1.15)
    print(f"kick: {ring:.2f} mV peak to peak at {frequency / 1e6:.1f} MHz")
    assert ring > 10
    assert frequency == pytest.approx(falls[-1][0], rel=0.2)


def run_script(tmp_path, log_text, sizing_text=SIZING_TEXT, corner="tt", sizing=True):
    """Run the post script in a project folder of its own, as signoff does; return (status, out, err)."""
    project = tmp_path / "project"
    (project / "designs" / "classab_buffer").mkdir(parents=True)
    if sizing:
        (project / "designs" / "classab_buffer" / "sizing.toml").write_text(sizing_text)
    run = tmp_path / "run"
    run.mkdir()
    if log_text is not None:
        (run / "run.log").write_text(log_text)
    environment = {"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(run), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=project, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


@pytest.mark.parametrize("measured, ratio", [(149.8, 0.749), (150.2, 0.751), (249.8, 1.249), (250.2, 1.251)])
def test_ratio_just_past_each_limit_is_printed_as_it_is(tmp_path, measured, ratio):
    status, out, err = run_script(tmp_path, f"Circuit\niq_ua = {measured}\n")
    assert status == 0, err
    assert out.strip() == f"iq_ratio = {ratio:g}"


def test_the_corner_of_the_run_picks_its_own_prediction(tmp_path):
    status, out, _ = run_script(tmp_path, "iq_ua = 150\n", corner="ss_hot")
    assert (status, out.strip()) == (0, "iq_ratio = 1.5")


def test_the_last_printed_current_is_taken(tmp_path):
    status, out, _ = run_script(tmp_path, "iq_ua = 100\niq_ua = 300\n")
    assert (status, out.strip()) == (0, "iq_ratio = 1.5")


@pytest.mark.parametrize("case, message", [
    ("no sizing", "sizing.toml: can't be read"),
    ("no corner", "no table [predicted.ff_cold]"),
    ("no figure", "[predicted.tt] has no supply_ua"),
    ("garbled value", "predicted.tt.supply_ua: 'lots' is not a number"),
    ("zero value", "predicted.tt.supply_ua: 0.0 is not a positive number"),
    ("garbled file", "not valid TOML"),
    ("no log", "run.log: can't be read"),
    ("no current", "run.log: the run printed no iq_ua"),
    ("garbled current", "run.log: iq_ua: 'nan' is not a positive number"),
])
def test_a_missing_or_garbled_input_stops_the_script(tmp_path, case, message):
    sizing_text, log_text, corner, sizing = SIZING_TEXT, "iq_ua = 150\n", "tt", True
    if case == "no sizing":
        sizing = False
    elif case == "no corner":
        corner = "ff_cold"
    elif case == "no figure":
        sizing_text = SIZING_TEXT.replace("supply_ua = 200.0", "iq_out_ua = 120.0")
    elif case == "garbled value":
        sizing_text = SIZING_TEXT.replace("supply_ua = 200.0", 'supply_ua = "lots"')
    elif case == "zero value":
        sizing_text = SIZING_TEXT.replace("supply_ua = 200.0", "supply_ua = 0.0")
    elif case == "garbled file":
        sizing_text = SIZING_TEXT.replace("[predicted.tt]", "[predicted.tt")
    elif case == "no log":
        log_text = None
    elif case == "no current":
        log_text = "Circuit: op\n"
    elif case == "garbled current":
        log_text = "iq_ua = nan\n"
    status, out, err = run_script(tmp_path, log_text, sizing_text, corner, sizing)
    assert status == 1
    assert "iq_ratio" not in out
    assert message in err


def test_script_needs_the_variables_that_signoff_sets(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_CORNER and SIGNOFF_DIR must be set" in done.stderr
