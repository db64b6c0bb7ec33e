# Layout checks on small cells

import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CHECKS = REPO / "layout_checks"
GENERATOR = REPO / "tests" / "cases" / "layout_checks" / "cases.py"
TIMEOUT = 120


def interpreter():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, it must name the Python that has the klayout module")
    return python


def run(command, env=None):
    print("running:", " ".join(str(part) for part in command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, env=env)
    print(result.stdout, result.stderr)
    return result


class Report:
    def __init__(self, result):
        self.code = result.returncode
        self.text = result.stdout
        self.figures = dict(re.findall(r"^([\w.]+) = (.+)$", result.stdout, re.MULTILINE))
        verdicts = re.findall(r"^\w+: (PASS|FAIL)\b", result.stdout, re.MULTILINE)
        self.verdict = verdicts[-1] if len(verdicts) == 1 else None

    def number(self, name):
        return float(self.figures[name])

    @property
    def passed(self):
        return self.code == 0 and self.verdict == "PASS"

    @property
    def failed(self):
        return self.code != 0 and self.verdict == "FAIL"


def check(script, gds, env=None):
    return Report(run([interpreter(), str(CHECKS / f"{script}.py"), str(gds)], env=env))


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_checks")
    result = run([interpreter(), str(GENERATOR), str(folder)])
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


# Guard ring

def test_clean_cell_passes_every_check(cases):
    ring = check("guard_ring", cases / "ring_clean.gds")
    assert ring.passed
    assert ring.number("substrate.diffusion_gap") == 0
    assert ring.number("substrate.metal1_gap") == 0
    assert ring.number("nwell1.diffusion_gap") == 0
    assert check("lu_b", cases / "ring_clean.gds").passed
    assert check("wide_metal", cases / "ring_clean.gds").passed


@pytest.mark.parametrize("name, figure, value", [
    ("ring_diffusion_gap", "substrate.diffusion_gap", 1.0),
    ("ring_metal_gap", "substrate.metal1_gap", 1.0),
    ("ring_contact_gap", "substrate.contact_gap", 5.24),
    ("ring_device_outside", "substrate.gates_outside", 1),
    ("ring_wrong_net", "substrate.untied_metal1", 1),
    ("nwell_ring_gap", "nwell1.diffusion_gap", 1.0),
])
def test_broken_ring_fails(cases, name, figure, value):
    report = check("guard_ring", cases / f"{name}.gds")
    assert report.failed
    assert report.number(figure) == pytest.approx(value, abs=0.001)


@pytest.mark.parametrize("name", ["ring_diffusion_gaps_long_below", "ring_diffusion_gaps_long_above"])
def test_ring_reports_largest_gap(cases, name):
    report = check("guard_ring", cases / f"{name}.gds")
    assert report.failed
    assert report.number("substrate.diffusion_gap") == pytest.approx(1.4, abs=0.001)


# LU.b

@pytest.mark.parametrize("name, distance, passes", [
    ("lu_strip_inside", 19.95, True),
    ("lu_strip_past", 20.05, False),
    ("lu_nmos_with_nsd", 20.05, False),
    ("lu_two_strips_near_first", 16.0, True),
    ("lu_two_strips_far_first", 16.0, True),
])
def test_tie_distance(cases, name, distance, passes):
    report = check("lu_b", cases / f"{name}.gds")
    assert report.passed if passes else report.failed
    assert report.number("tie_distance_max") == pytest.approx(distance, abs=0.002)


@pytest.mark.parametrize("name", ["lu_no_tie", "lu_pmos_only"])
def test_nothing_to_measure_fails(cases, name):
    report = check("lu_b", cases / f"{name}.gds")
    assert report.failed
    assert report.figures["tie_distance_max"].startswith("none")


# Wide metal

WIDE = [
    ("m1e", "Metal1.M1.e", 0.22),
    ("m1f", "Metal1.M1.f", 0.6),
    ("m2e", "Metal2.Mn.e", 0.24),
    ("m2f", "Metal2.Mn.f", 0.6),
    ("tm2", "TopMetal2.TM2.bR", 5.0),
]


@pytest.mark.parametrize("key, label, space", WIDE)
def test_space_beside_wide_line(cases, key, label, space):
    below = check("wide_metal", cases / f"wide_{key}_space_below.gds")
    assert below.failed
    assert below.number(f"{label}.space") == pytest.approx(space - 0.005, abs=0.001)
    above = check("wide_metal", cases / f"wide_{key}_space_above.gds")
    assert above.passed
    assert above.number(f"{label}.space") == pytest.approx(space + 0.005, abs=0.001)


@pytest.mark.parametrize("key, label, space", WIDE)
def test_wide_threshold(cases, key, label, space):
    narrow = check("wide_metal", cases / f"wide_{key}_width_below.gds")
    assert narrow.passed
    assert narrow.figures[f"{label}.space"].startswith("none found")
    wide = check("wide_metal", cases / f"wide_{key}_width_above.gds")
    assert wide.failed
    assert wide.number(f"{label}.space") < space


@pytest.mark.parametrize("layer", ["Metal3", "Metal4", "Metal5"])
def test_upper_metals(cases, layer):
    report = check("wide_metal", cases / f"wide_{layer.lower()}_space_below.gds")
    assert report.failed
    assert report.number(f"{layer}.Mn.e.space") == pytest.approx(0.235, abs=0.001)


@pytest.mark.parametrize("name, x", [("wide_m1e_two_near_first", -0.125), ("wide_m1e_two_far_first", 0.625)])
def test_least_space_and_place(cases, name, x):
    report = check("wide_metal", cases / f"{name}.gds")
    assert report.passed
    assert report.number("Metal1.M1.e.space") == pytest.approx(0.25, abs=0.001)
    assert report.number("Metal1.M1.e.x") == pytest.approx(x, abs=0.001)


def test_parallel_run(cases):
    short = check("wide_metal", cases / "wide_m1e_run_below.gds")
    assert short.passed
    assert short.figures["Metal1.M1.e.space"].startswith("none within")
    long = check("wide_metal", cases / "wide_m1e_run_above.gds")
    assert long.failed
    assert long.number("Metal1.M1.e.space") == pytest.approx(0.2, abs=0.001)


def test_class_without_wide_line_is_none_found(cases):
    report = check("wide_metal", cases / "ring_clean.gds")
    assert report.figures["TopMetal2.TM2.bR.space"].startswith("none found")


# Inputs that must never pass

SCRIPTS = ["guard_ring", "lu_b", "wide_metal"]


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_gds_fails(tmp_path, script):
    report = check(script, tmp_path / "absent.gds")
    assert report.failed and report.code == 2


@pytest.mark.parametrize("script", SCRIPTS)
def test_garbled_gds_fails(cases, tmp_path, script):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes((cases / "ring_clean.gds").read_bytes()[:300])
    assert check(script, truncated).failed
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    assert check(script, garbled).failed


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_layer_table_fails(cases, tmp_path, script):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    report = check(script, cases / "ring_clean.gds", env=env)
    assert report.failed and report.code == 2
    assert "no layer table" in report.text


def test_layer_missing_from_table_fails(cases, tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, it must name the folder of the process kits")
    table = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    copy = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    copy.parent.mkdir(parents=True)
    copy.write_text(table.read_text().replace("<name>pSD.drawing</name>", "<name>pSD.unused</name>"))
    report = check("lu_b", cases / "ring_clean.gds", env=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert report.failed and report.code == 2
    assert "pSD.drawing" in report.text
