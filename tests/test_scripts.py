# Report scripts

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
HEADER = "row,where,value,unit,netlist\n"


def project(tmp_path, rows):
    (tmp_path / "signoff").mkdir()
    for name in ("pcf_ota.limits.toml", "pcf_ota.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    if rows is not None:
        folder = tmp_path / "build" / "signoff" / "pcf_ota" / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text(HEADER + "".join(rows))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "bench_table.py")], cwd=tmp_path,
                          capture_output=True, text=True)


def line_of(output, row):
    return next(line for line in output.splitlines() if line.startswith(f"| {row} |"))


@pytest.mark.parametrize("first, second", [(71.5, 80.0), (80.0, 71.5)])
def test_least_of_a_min_row_in_either_order(tmp_path, first, second):
    rows = [f"dc_gain,tt cload=5p,{first},dB,layout\n", f"dc_gain,tt cload=10p,{second},dB,layout\n"]
    done = project(tmp_path, rows)
    print(done.stdout)
    cells = line_of(done.stdout, "dc_gain").split("|")
    assert cells[4].strip() == "71.5" and cells[-2].strip() == "1.5"


@pytest.mark.parametrize("first, second", [(390.0, 350.0), (350.0, 390.0)])
def test_greatest_of_a_max_row_in_either_order(tmp_path, first, second):
    rows = [f"supply_current,tt,{first},uA,layout\n", f"supply_current,ss_hot,{second},uA,layout\n"]
    done = project(tmp_path, rows)
    cells = line_of(done.stdout, "supply_current").split("|")
    assert cells[-3].strip() == "390" and cells[-2].strip() == "10"


def test_missing_values_fail(tmp_path):
    done = project(tmp_path, None)
    assert done.returncode != 0 and "does not exist" in done.stderr


def test_garbled_value_fails(tmp_path):
    done = project(tmp_path, ["dc_gain,tt cload=5p,high,dB,layout\n"])
    assert done.returncode != 0


def test_sizing_table_reads_the_bench_lines(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "scripts"))
    import sizing_table
    fake = tmp_path / "signoff"
    fake.write_text("#!/bin/sh\necho 'ac tt cload=5p: gain_db=75.2, gbw_mhz=43.7, pm_deg=61.97'\n"
                    "echo 'ac tt cload=10p: gain_db=75.2, gbw_mhz=27.1, pm_deg=70.73'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    found = sizing_table.simulate("ac", "tt")
    assert found["5p"]["pm_deg"] == 61.97 and found["10p"]["gbw_mhz"] == 27.1
    with pytest.raises(SystemExit, match="printed no figures"):
        sizing_table.simulate("op", "tt")


# classab_table.py

def classab_tables():
    sys.path.insert(0, str(ROOT / "scripts"))
    import classab_table
    return classab_table


@pytest.mark.parametrize("first, second", [(61.5, 70.0), (70.0, 61.5)])
def test_classab_least_margin_in_either_order(first, second):
    table = classab_tables()
    values = {"tt cload=50p inlevel=0": first, "tt cload=2p inlevel=1": second, "ss_hot cload=2p inlevel=1": 40.0}
    value, where = table.extreme(values, "tt")
    assert value == 61.5
    assert where == ("cload=50p inlevel=0" if first == 61.5 else "cload=2p inlevel=1")


@pytest.mark.parametrize("first, second", [(4.1, 0.2), (0.2, 4.1)])
def test_classab_greatest_start_up_error_in_either_order(first, second):
    table = classab_tables()
    values = {"ff_hot inlevel=1 rload=1e12": first, "ff_hot inlevel=-1 rload=1e4": second}
    assert table.extreme(values, "ff_hot", greatest=True)[0] == 4.1


def test_classab_tied_values_take_the_first_conditions():
    table = classab_tables()
    values = {"tt cload=50p inlevel=0": 60.0, "tt cload=20p inlevel=0": 60.0}
    assert table.extreme(values, "tt") == (60.0, "cload=20p inlevel=0")


@pytest.mark.parametrize("first, second", [(55.5, 63.0), (63.0, 55.5)])
def test_classab_least_model_margin_in_either_order(first, second):
    table = classab_tables()
    values = {"pm_deg_mid_50p": first, "pm_deg_high_2p": second, "gbw_mhz_mid_50p": 1.0}
    value, where = table.model_extreme(values, "pm_deg")
    assert value == 55.5
    assert where == ("cload=50p inlevel=0" if first == 55.5 else "cload=2p inlevel=1")


def test_classab_model_figures_missing_or_with_an_unknown_level_fail():
    table = classab_tables()
    with pytest.raises(table.TableError, match="gives no pm_deg"):
        table.model_extreme({"gbw_mhz_mid_50p": 4.0}, "pm_deg")
    with pytest.raises(table.TableError, match="names no input level"):
        table.model_extreme({"pm_deg_middle_50p": 60.0}, "pm_deg")


def run_classab_table(tmp_path, rows, sizing_text='[predicted.tt]\nsupply_ua = 1.0\n'):
    folder = tmp_path / "build" / "signoff" / "classab_buffer" / "spec"
    folder.mkdir(parents=True)
    if rows is not None:
        (folder / "values.csv").write_text(HEADER + "".join(rows))
    (tmp_path / "designs" / "classab_buffer").mkdir(parents=True)
    (tmp_path / "designs" / "classab_buffer" / "sizing.toml").write_text(sizing_text)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "classab_table.py")], cwd=tmp_path,
                          capture_output=True, text=True)


def test_classab_table_fails_on_missing_values(tmp_path):
    done = run_classab_table(tmp_path, None)
    assert done.returncode == 1 and "does not exist; run signoff first" in done.stderr


def test_classab_table_fails_on_a_garbled_value(tmp_path):
    done = run_classab_table(tmp_path, ["iq,tt,lots,uA,schematic\n"])
    assert done.returncode == 1 and "'lots' is not a number" in done.stderr


def test_classab_table_fails_on_a_missing_row(tmp_path):
    done = run_classab_table(tmp_path, ["iq,tt,181.0,uA,schematic\n"])
    assert done.returncode == 1 and "classab_table: no" in done.stderr


def every_level_rows(first, second, level_rows=True):
    """Rows of a run at tt that the tables need, with margin_all_levels of first at 5 pF and of
    second at 50 pF, and the level of each."""
    rows = ["iq,tt,181.0,uA,schematic\n", "quiescent_current,tt,1.0,,schematic\n",
            "swing_high,tt,0.009,V,schematic\n", "swing_low,tt,0.006,V,schematic\n",
            "phase_margin_loads,tt cload=50p inlevel=0,65.0,deg,schematic\n",
            "gbw_loads,tt cload=2p inlevel=1,4.5,MHz,schematic\n",
            "start_up,tt inlevel=-1 rload=1e12,0.8,mV,schematic\n",
            f"margin_all_levels,tt cload=5p,{first},deg,schematic\n",
            f"margin_all_levels,tt cload=50p,{second},deg,schematic\n"]
    if level_rows:
        rows += ["margin_all_levels_vin,tt cload=5p,1.15,V,schematic\n",
                 "margin_all_levels_vin,tt cload=50p,2.05,V,schematic\n"]
    return rows


SIZING_TT = "[predicted.tt]\niq_out_ua = 120.0\nsupply_ua = 180.0\nhigh_v = 0.009\nlow_v = 0.006\n"


@pytest.mark.parametrize("first, second", [(58.5, 62.0), (62.0, 58.5)])
def test_classab_least_margin_at_every_level_with_its_level_in_either_order(tmp_path, first, second):
    done = run_classab_table(tmp_path, every_level_rows(first, second), SIZING_TT)
    assert done.returncode == 0, done.stderr
    line = done.stdout.splitlines()[-1]
    assert line == ("| tt | 58.5 | 5p | 1.15 |" if first == 58.5 else "| tt | 58.5 | 50p | 2.05 |")


def test_classab_table_fails_without_the_level_of_the_least_margin(tmp_path):
    done = run_classab_table(tmp_path, every_level_rows(58.5, 62.0, level_rows=False), SIZING_TT)
    assert done.returncode == 1 and "no margin_all_levels_vin at tt cload=5p" in done.stderr
