# Post script of the buffer's ac_levels bench: the margin at every downward crossing

import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "classab_buffer" / "crossings.py"

# A supply of 1.5 V keeps the sweep short: 0.5 V to 1.0 V in 0.05 V steps, VDD/2 among them
VDD = 1.5
LEVELS = [500 + 50 * step for step in range(11)]
FREQUENCIES = [10 ** (index / 40) for index in range(401)]


def single_pole(frequency, dc=1000.0, pole=1e3):
    """Crosses 0 dB once, at dc times pole, with 90 degrees of margin."""
    return dc / (1 + 1j * frequency / pole)


def resonant(frequency, scale=1.0):
    """A single pole that crosses at 10 MHz, times a resonance of Q = 12 at 100 MHz, whose peak
    rises above 0 dB again with the phase past -180 degrees."""
    s = 1j * frequency / 1e8
    return scale * single_pole(frequency, 1e5, 100.0) / (1 + s / 12 + s * s)


def extra_pole(frequency, second):
    """A single pole that crosses near 1 MHz with a second pole at second Hz."""
    return single_pole(frequency) / (1 + 1j * frequency / second)


def write_loop(path, function):
    lines = ["frequency       real(loop)      imag(loop)     "]
    for frequency in FREQUENCIES:
        gain = function(frequency)
        lines.append(f" {frequency:.8e}  {gain.real:.8e} {gain.imag:.8e} ")
    path.write_text("\n".join(lines) + "\n")


def peak_db(function):
    """The greatest loop gain in dB at a local maximum above the first fall through 0 dB."""
    gains = [20 * math.log10(abs(function(frequency))) for frequency in FREQUENCIES]
    first = next(index for index in range(len(gains) - 1) if gains[index] > 0 >= gains[index + 1])
    return max(gains[index] for index in range(first + 1, len(gains) - 1)
               if gains[index] > gains[index - 1] and gains[index] >= gains[index + 1])


def run_script(tmp_path, functions, vdd=VDD, environment=None):
    """Write one loop gain for each level and run the post script; return (status, figures, err)."""
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    for level, function in functions.items():
        if function is not None:
            write_loop(run / f"loop_{level}", function)
    if environment is None:
        environment = {"SIGNOFF_DIR": str(run), "SIGNOFF_VDD": str(vdd)}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment | {"PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def every_level(function):
    return {level: function for level in LEVELS}


def test_a_single_pole_falls_once_with_ninety_degrees(tmp_path):
    status, figures, err = run_script(tmp_path, every_level(single_pole))
    assert status == 0, err
    assert figures["pm_least_deg"] == pytest.approx(90.0, abs=0.2)
    assert figures["pm_least_mhz"] == pytest.approx(1.0, rel=0.01)
    assert figures["falls_most"] == 1


def test_a_second_pole_at_the_crossing_leaves_about_fifty_two_degrees(tmp_path):
    """By hand: 1000 with poles at 1 kHz and 1 MHz crosses at 786 kHz, where the phase is
    -89.93 - 38.16 degrees."""
    status, figures, err = run_script(tmp_path, every_level(lambda f: extra_pole(f, 1e6)))
    assert status == 0, err
    assert figures["pm_least_deg"] == pytest.approx(180 - 89.93 - 38.16, abs=0.3)
    assert figures["pm_least_mhz"] == pytest.approx(0.786, rel=0.01)


@pytest.mark.parametrize("peak, falls", [(0.1, 2), (-0.1, 1)])
def test_a_resonance_just_past_0_db_falls_a_second_time_with_a_negative_margin(tmp_path, peak, falls):
    scale = 10 ** ((peak - peak_db(resonant)) / 20)
    function = lambda frequency: resonant(frequency, scale)
    assert peak_db(function) == pytest.approx(peak, abs=1e-6)
    status, figures, err = run_script(tmp_path, every_level(function))
    assert status == 0, err
    assert figures["falls_most"] == falls
    if falls == 2:
        # By hand: the pole's phase and the resonance's, each taken without wrapping
        ratio = figures["pm_least_mhz"] / 100
        phase = -math.degrees(math.atan(figures["pm_least_mhz"] * 1e4)) - math.degrees(math.atan2(ratio / 12, 1 - ratio ** 2))
        assert 100 < figures["pm_least_mhz"] < 106
        assert figures["pm_least_deg"] < 0
        assert figures["pm_least_deg"] == pytest.approx(180 + phase, abs=0.5)
    else:
        assert figures["pm_least_deg"] > 80
        assert figures["pm_least_mhz"] < 20


@pytest.mark.parametrize("low_level, high_level", [(600, 900), (900, 600)])
def test_the_least_margin_is_taken_with_its_level_in_either_order(tmp_path, low_level, high_level):
    """Second poles that leave 60 and 70 degrees, placed at two levels in both orders."""
    functions = every_level(single_pole)
    functions[low_level] = lambda f: extra_pole(f, 1.57e6)
    functions[high_level] = lambda f: extra_pole(f, 2.56e6)
    status, figures, err = run_script(tmp_path, functions)
    assert status == 0, err
    assert figures["pm_least_vin_v"] == low_level / 1000
    assert figures["pm_least_deg"] == pytest.approx(60.0, abs=1.0)


def test_equal_margins_take_the_lowest_level(tmp_path):
    functions = every_level(single_pole)
    functions[700] = functions[950] = lambda f: extra_pole(f, 1e6)
    status, figures, _ = run_script(tmp_path, functions)
    assert (status, figures["pm_least_vin_v"]) == (0, 0.7)


def test_the_phase_is_unwrapped_through_minus_180_degrees(tmp_path):
    """Three poles at 1 MHz past a crossing at 10 MHz: the margin reads below zero, not 360 above it."""
    function = lambda f: single_pole(f, 1e4) / (1 + 1j * f / 3e6) ** 2
    status, figures, _ = run_script(tmp_path, every_level(function))
    assert status == 0
    assert figures["pm_least_deg"] < 0
    expected = 180 + math.degrees(cmath.phase(function(figures["pm_least_mhz"] * 1e6))) - 360
    assert figures["pm_least_deg"] == pytest.approx(expected, abs=1.0)


def test_vdd_sets_the_levels_read(tmp_path):
    """At 3.3 V the sweep ends at 2.8 V and VDD/2, 1.65 V, is among the levels."""
    levels = range(500, 2801, 50)
    status, figures, err = run_script(tmp_path, {level: single_pole for level in levels}, vdd=3.3)
    assert status == 0, err
    assert figures["falls_most"] == 1


@pytest.mark.parametrize("case, message", [
    ("missing level", "no loop gain at 0.75 V"),
    ("extra level", "levels that the bench does not sweep: loop_1050"),
    ("garbled line", "line 12 is not three finite numbers"),
    ("not a number", "line 12 is not three finite numbers"),
    ("bad header", "the first line is not 'frequency real(loop) imag(loop)'"),
    ("empty file", "the first line is not"),
    ("falling frequency", "line 3: the frequency does not rise"),
    ("one frequency", "fewer than two frequencies"),
    ("never falls", "the loop gain at 0.6 V never falls through 0 dB"),
    ("always below", "the loop gain at 0.6 V never falls through 0 dB"),
    ("no variables", "SIGNOFF_DIR and SIGNOFF_VDD must be set"),
    ("garbled vdd", "SIGNOFF_VDD: 'three' is not a number"),
    ("vdd out of range", "SIGNOFF_VDD: 0 V lies outside"),
])
def test_a_missing_or_garbled_input_stops_the_script(tmp_path, case, message):
    functions = every_level(single_pole)
    environment = None
    run = tmp_path / "run"
    if case == "missing level":
        functions[750] = None
    elif case == "extra level":
        functions[1050] = single_pole
    elif case == "never falls":
        functions[600] = lambda f: single_pole(f, 1e12)
    elif case == "always below":
        functions[600] = lambda f: single_pole(f, 0.5)
    elif case == "no variables":
        environment = {}
    elif case == "garbled vdd":
        environment = {"SIGNOFF_DIR": str(run), "SIGNOFF_VDD": "three"}
    elif case == "vdd out of range":
        environment = {"SIGNOFF_DIR": str(run), "SIGNOFF_VDD": "0"}
    status, figures, err = run_script(tmp_path, functions, environment=environment)
    if case in ("garbled line", "not a number", "bad header", "empty file", "falling frequency", "one frequency"):
        path = run / "loop_800"
        lines = path.read_text().splitlines()
        if case == "garbled line":
            lines[11] = lines[11] + " 4.0"
        elif case == "not a number":
            lines[11] = " 1.0e+00  nan 0.0"
        elif case == "bad header":
            lines[0] = "frequency v(out)"
        elif case == "empty file":
            lines = []
        elif case == "falling frequency":
            lines[2] = lines[1]
        elif case == "one frequency":
            lines = lines[:2]
        path.write_text("\n".join(lines) + "\n")
        status, figures, err = run_script(tmp_path, {})
    assert status == 1
    assert figures == {}
    assert message in err
