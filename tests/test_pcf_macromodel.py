# Equations against an ngspice macromodel

import functools
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from boxsizer import ngspice, pcf
from boxsizer.blocks.pcf_ota import topology

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "pcf_macromodel.sp"
VALUES = tomllib.loads((ROOT / "tests" / "cases" / "pcf_values.toml").read_text())
FREQUENCIES = np.logspace(3, 9, 10)
POINTS = range(1, len(FREQUENCIES) + 1)
FIGURES = [f"{part}_{point}" for point in POINTS for part in ("f", "re", "im")] + ["unity_hz", "lost_deg"]


def values_of(name):
    values = dict(VALUES[name])
    values.pop("about")
    cload = values.pop("cload")
    return pcf.SmallSignal(**values), cload


@functools.cache
def run_macromodel(name):
    values = dict(VALUES[name])
    values.pop("about")

    # Define the values after the body, as the benches do
    lines = [line for line in DECK.read_text().splitlines() if line.strip().lower() != ".end"]
    parameters = " ".join(f"{key}={value!r}" for key, value in values.items())
    text = "\n".join([*lines, f".param {parameters}", ".end", ""])
    print(f"running the macromodel with {name}")
    return ngspice.run(text, FIGURES, DECK.relative_to(ROOT))


def test_equations_come_from_this_tree():
    # The cc_sign fault runs this file in a patched copy, where an installed
    # boxsizer from another tree would hide the patch.
    print(f"boxsizer.pcf is {pcf.__file__}")
    assert Path(pcf.__file__).resolve().parents[1] == ROOT


def test_macromodel_follows_topology():
    print("checking the macromodel's sources and capacitors against the topology")
    elements = {}
    for line in DECK.read_text().splitlines():
        words = line.split()
        if words and words[0][0].upper() in "GC" and not line.startswith("*"):
            elements[words[0]] = [word.upper() for word in words[1:]]

    # Check each compensation capacitor's plates
    for name, plates in topology.CAPACITORS.items():
        assert tuple(elements[name][:2]) == plates, name

    # Check each VCCS against the drain and the controlling terminal of its device
    for name, words in elements.items():
        if not name.startswith("G"):
            continue
        drain, gate, source, _ = topology.TRANSISTORS["M" + name[1:]]
        output = words[1] if words[0] == "0" else words[0]
        control = source if gate == "VCAS" else gate
        assert (output, words[2]) == (drain, control), name


@pytest.mark.parametrize("name", list(VALUES))
def test_transfer_function_matches_macromodel(name):
    values, cload = values_of(name)
    figures = run_macromodel(name)

    # Compare (16) with the cascode node at the frequencies that ngspice printed
    worst_magnitude, worst_phase = 0.0, 0.0
    for point, frequency in zip(POINTS, FREQUENCIES):
        printed = figures[f"f_{point}"]
        assert printed == pytest.approx(frequency, rel=1e-6)
        simulated = complex(figures[f"re_{point}"], figures[f"im_{point}"])
        predicted = complex(pcf.response(values, cload, printed))
        magnitude = abs(predicted) / abs(simulated) - 1
        turned = math.degrees(math.remainder(np.angle(predicted) - np.angle(simulated), 2 * math.pi))
        assert abs(magnitude) < 0.02, \
            f"{name}: (16) differs from the macromodel by {magnitude:+.2%} in magnitude at {printed:.4g} Hz"
        assert abs(turned) < 2.0, \
            f"{name}: (16) differs from the macromodel by {turned:+.2f} deg in phase at {printed:.4g} Hz"
        worst_magnitude = max(worst_magnitude, abs(magnitude))
        worst_phase = max(worst_phase, abs(turned))
    print(f"{name}: worst {worst_magnitude:.2e} in magnitude and {worst_phase:.2e} deg in phase")


@pytest.mark.parametrize("name", list(VALUES))
def test_gbw_and_margin_match_macromodel(name):
    values, cload = values_of(name)
    figures = run_macromodel(name)
    gbw = pcf.gbw(values, cload)
    margin = pcf.phase_margin(values, cload)
    simulated_margin = 180 - figures["lost_deg"]
    print(f"{name}: GBW {gbw / 1e6:.4f} MHz (ngspice {figures['unity_hz'] / 1e6:.4f}, "
          f"{gbw / figures['unity_hz'] - 1:+.1e}), margin {margin:.3f} deg "
          f"(ngspice {simulated_margin:.3f}, {margin - simulated_margin:+.4f} deg)")
    assert gbw == pytest.approx(figures["unity_hz"], rel=0.02), \
        f"{name}: the GBW of (16) differs from the macromodel"
    assert margin == pytest.approx(simulated_margin, abs=1.0), \
        f"{name}: the phase margin of (16) differs from the macromodel"
