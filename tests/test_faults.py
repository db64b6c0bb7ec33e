# Planted faults

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "tests" / "faults"))

import classab_bias  # noqa: E402
import m3b_wider  # noqa: E402
from boxsizer import optimize, sizing, tables  # noqa: E402
from tests.test_tables_agree import FOLDER  # noqa: E402


@pytest.mark.parametrize("name", ["cc_sign.patch", "m3b_wider.patch", "classab_bias.patch"])
def test_patch_says_it_is_a_test_bug_and_applies(tmp_path, name):
    patch = ROOT / "tests" / "faults" / name
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr


def test_m3b_patch_lies_just_past_the_sign_change(monkeypatch):
    monkeypatch.chdir(ROOT)
    loaded = sizing.load(m3b_wider.SIZING)
    spec = optimize.load_spec(m3b_wider.SPEC)
    table_set = tables.Tables(FOLDER)
    text = m3b_wider.PATCH.read_text()
    width = float(next(line for line in text.splitlines() if line.startswith("+w_um")).split("=")[1])
    finger = width / loaded.groups["load1b"].fingers
    found = m3b_wider.conductances(loaded, spec, table_set, np.array([finger, finger - optimize.GRID_UM]))
    worst = {corner: values for corner, values in found.items()}
    print("1/R1 in uS at the patched width and one step narrower: "
          + ", ".join(f"{c} {v[0] * 1e6:+.2f} {v[1] * 1e6:+.2f}" for c, v in worst.items()))
    assert finger > loaded.groups["load1a"].finger_width_um
    assert all(values[0] < 0 for values in worst.values())
    assert any(values[1] >= 0 for values in worst.values())


def patched_length():
    text = classab_bias.PATCH.read_text()
    lengths = {float(line.split("=")[1]) for line in text.splitlines() if line.startswith("+l_um")}
    assert len(lengths) == 1, lengths
    return lengths.pop()


def test_classab_bias_patch_is_what_its_script_writes(monkeypatch):
    monkeypatch.chdir(ROOT)
    loaded = sizing.load(classab_bias.SIZING)
    table_set = tables.Tables(FOLDER)
    length = classab_bias.faulty_length(loaded, table_set)
    assert classab_bias.PATCH.read_text() == classab_bias.patch_text(loaded, table_set, length)
    assert length == patched_length()


def test_classab_bias_patch_lies_past_the_limit_at_every_corner(monkeypatch):
    """The patched pair puts the predicted supply past 1.32 times the stored prediction at every
    corner, and one grid step shorter does not at some corner."""
    monkeypatch.chdir(ROOT)
    loaded = sizing.load(classab_bias.SIZING)
    table_set = tables.Tables(FOLDER)
    length = patched_length()
    found = classab_bias.ratios(loaded, table_set, [length, length - optimize.GRID_UM])
    print("predicted over stored supply at the patched length and one step shorter: "
          + ", ".join(f"{c} {v[0]:.3f} {v[1]:.3f}" for c, v in found.items()))
    assert len(found) == 11
    assert all(values[0] > classab_bias.LIMIT for values in found.values())
    assert any(values[1] <= classab_bias.LIMIT for values in found.values())
    assert all(values[0] < 2.0 for values in found.values())


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_classab_bias_takes_the_least_corner_in_either_order(order):
    values = {"a": np.array([1.40, 1.30]), "b": np.array([1.35, 1.50])}
    names, lowest = classab_bias.least({name: values[name] for name in order})
    assert names == ["b", "a"]
    assert lowest.tolist() == [1.35, 1.30]
