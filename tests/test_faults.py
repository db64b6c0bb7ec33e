# Planted faults

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "tests" / "faults"))

import m3b_wider  # noqa: E402
from boxsizer import optimize, sizing, tables  # noqa: E402
from tests.test_tables_agree import FOLDER  # noqa: E402


@pytest.mark.parametrize("name", ["cc_sign.patch", "m3b_wider.patch"])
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
