# Schematic writer and netlist

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from boxsizer import sizing
from boxsizer.blocks.pcf_ota import topology

REPO = Path(__file__).resolve().parents[1]
DESIGN = REPO / "designs" / "pcf_ota"
SIZING = DESIGN / "sizing.toml"
KIT = "ihp-sg13g2"
XSCHEMRC = sizing.kit_root(KIT) / "libs.tech" / "xschem" / "xschemrc"
TIMEOUT = 120


def run(command, cwd=REPO, env=None):
    print("running:", " ".join(str(part) for part in command))
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=TIMEOUT)


def run_cli(*arguments, pdk_root=None):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    if pdk_root:
        env["PDK_ROOT"] = str(pdk_root)
    return run([sys.executable, "-m", "boxsizer.cli", *map(str, arguments)], env=env)


def dump_toml(data):
    """Write the subset of TOML that sizing files use: strings, numbers, lists of strings and nested tables."""
    def value(item):
        if isinstance(item, str):
            return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
        if isinstance(item, list):
            return "[" + ", ".join(value(element) for element in item) + "]"
        return repr(item)

    def table(name, content):
        lines = [f"[{name}]"] if name else []
        lines += [f"{key} = {value(item)}" for key, item in content.items() if not isinstance(item, dict)]
        for key, item in content.items():
            if isinstance(item, dict):
                lines += [""] + table(f"{name}.{key}" if name else key, item)
        return lines

    return "\n".join(table("", data)) + "\n"


def sizing_data():
    return tomllib.loads(SIZING.read_text())


def xschem_environment(home):
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    return dict(os.environ, HOME=str(home), PDK=KIT)


def netlist(schematic, folder, home):
    """Netlist a schematic with the kit's xschemrc as the Makefile does, and return the text."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert XSCHEMRC.is_file(), f"no xschemrc at {XSCHEMRC}"
    result = run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
         "--tcl", "set undo_type memory; set top_is_subckt 1",
         "-o", str(folder), "-N", "pcf_ota.spice", str(schematic)],
        cwd=folder,
        env=xschem_environment(home),
    )
    assert result.returncode == 0, result.stdout + result.stderr
    output = folder / "pcf_ota.spice"
    assert output.is_file(), f"xschem exited 0 but wrote no netlist\n{result.stdout}{result.stderr}"
    return output.read_text()


def parse_netlist(text):
    """Return the .subckt line's words and a dict of instances (nets, model, parameters)."""
    header = None
    instances = {}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            assert header is None, "more than one .subckt"
            header = words
        elif keyword == ".ends":
            ended = True
        elif keyword == ".end":
            continue
        else:
            assert header is not None and not ended, f"line outside the subcircuit: {line}"
            assert words[0].startswith("X"), f"not a subcircuit call: {line}"
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instances[words[0][1:]] = (positional[:-1], positional[-1], parameters)
    assert header is not None, "no .subckt line"
    assert ended, "no .ends line"
    return header, instances


def micrometres(text):
    assert text.endswith("u"), f"{text} has no u suffix"
    return float(text[:-1])


def check_netlist(text, loaded):
    assert "IS MISSING" not in text, text
    header, instances = parse_netlist(text)
    assert header == [".subckt", "pcf_ota"] + [name for name, _, _ in topology.PORTS]

    expected = set(topology.TRANSISTORS) | set(topology.CAPACITORS)
    assert set(instances) == expected
    for name, nets in topology.TRANSISTORS.items():
        group = loaded.device(name)
        found_nets, model, parameters = instances[name]
        print(f"checking {name}: {' '.join(found_nets)} {model}")
        assert tuple(found_nets) == nets, name
        assert model == group.model, name
        assert micrometres(parameters["w"]) == pytest.approx(group.w_um, rel=1e-9), name
        assert micrometres(parameters["l"]) == pytest.approx(group.l_um, rel=1e-9), name
        assert int(parameters["ng"]) == group.fingers, name
        assert parameters["m"] == "1", name
    for name, nets in topology.CAPACITORS.items():
        found_nets, model, parameters = instances[name]
        print(f"checking {name}: {' '.join(found_nets)} {model}")
        assert tuple(found_nets) == nets, name
        assert model == "cap_cmim", name
        assert micrometres(parameters["w"]) == pytest.approx(loaded.cc_w_um, rel=1e-9), name
        assert micrometres(parameters["l"]) == pytest.approx(loaded.cc_l_um, rel=1e-9), name
        assert parameters["m"] == "1", name


# Netlist of a freshly written schematic

def test_netlist_has_every_device_with_its_nets_and_sizes(tmp_path):
    schematic = tmp_path / "pcf_ota.sch"
    result = run_cli("schematic", SIZING, "-o", schematic)
    assert result.returncode == 0, result.stderr
    shutil.copy(DESIGN / "pcf_ota.sym", tmp_path / "pcf_ota.sym")

    text = netlist(schematic, tmp_path, tmp_path / "home")
    check_netlist(text, sizing.load(SIZING))


def test_make_netlist_with_a_fresh_home(tmp_path):
    assert shutil.which("make"), "make is not on PATH"
    build = tmp_path / "build"
    home = tmp_path / "home"
    home.mkdir()

    # Keep make from rebuilding the committed schematic, which the next test compares
    env = dict(os.environ, HOME=str(home))
    result = run(["make", "-o", "designs/pcf_ota/pcf_ota.sch", "netlist", f"BUILD={build}"], env=env)
    assert result.returncode == 0, result.stdout + result.stderr
    check_netlist((build / "pcf_ota.spice").read_text(), sizing.load(SIZING))


# Committed schematic

def test_committed_schematic_is_current(tmp_path):
    fresh = tmp_path / "pcf_ota.sch"
    result = run_cli("schematic", "designs/pcf_ota/sizing.toml", "-o", fresh)
    assert result.returncode == 0, result.stderr
    assert fresh.read_bytes() == (DESIGN / "pcf_ota.sch").read_bytes(), (
        "designs/pcf_ota/pcf_ota.sch is stale, rerun: boxsizer schematic designs/pcf_ota/sizing.toml"
    )


def test_schematic_is_reproducible(tmp_path):
    first = tmp_path / "first.sch"
    second = tmp_path / "second.sch"
    for output in (first, second):
        assert run_cli("schematic", SIZING, "-o", output).returncode == 0
    assert first.read_bytes() == second.read_bytes()


def test_schematic_names_its_command_and_sizing_file(tmp_path):
    output = tmp_path / "pcf_ota.sch"
    assert run_cli("schematic", "designs/pcf_ota/sizing.toml", "-o", output).returncode == 0
    text = output.read_text()
    assert text.startswith("v {xschem version=")
    assert "file_version=1.3" in text.splitlines()[0]
    assert "Generated by: boxsizer schematic designs/pcf_ota/sizing.toml" in text
    assert "Sizing file: designs/pcf_ota/sizing.toml" in text


# Bad input

def write_sizing(folder, edit):
    data = sizing_data()
    edit(data)
    path = folder / "sizing.toml"
    path.write_text(dump_toml(data))
    return path


def set_value(table, key, value):
    def edit(data):
        target = data
        for name in table:
            target = target[name]
        target[key] = value
    return edit


def remove_value(table, key):
    def edit(data):
        target = data
        for name in table:
            target = target[name]
        del target[key]
    return edit


def check_refused(folder, path, field, pdk_root=None):
    output = folder / "out" / "pcf_ota.sch"
    output.parent.mkdir()
    result = run_cli("schematic", path, "-o", output, pdk_root=pdk_root)
    print("stderr:", result.stderr.strip())
    assert result.returncode == 2, result.stdout + result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("boxsizer: ")
    assert str(path) in lines[0]
    assert field in lines[0]
    assert list(output.parent.iterdir()) == [], "a file was written on error"


def test_missing_sizing_file(tmp_path):
    check_refused(tmp_path, tmp_path / "absent" / "sizing.toml", "no such sizing file")


def test_garbled_sizing_file(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text('cell = "pcf_ota"\n[group.pair\nw_um = = 200\n')
    check_refused(tmp_path, path, "not valid TOML")


def test_group_without_width(tmp_path):
    path = write_sizing(tmp_path, remove_value(["group", "pair"], "w_um"))
    check_refused(tmp_path, path, "group.pair.w_um: missing")


def test_group_without_length(tmp_path):
    path = write_sizing(tmp_path, remove_value(["group", "load2a"], "l_um"))
    check_refused(tmp_path, path, "group.load2a.l_um: missing")


@pytest.mark.parametrize("group, length", [("load1a", 0.449), ("driver", 0.399)])
def test_length_just_below_the_kit_minimum(tmp_path, group, length):
    path = write_sizing(tmp_path, set_value(["group", group], "l_um", length))
    check_refused(tmp_path, path, f"group.{group}.l_um")


@pytest.mark.parametrize("group, length, device", [("load1a", 0.45, "M3a"), ("driver", 0.4, "M5")])
def test_length_at_the_kit_minimum(tmp_path, group, length, device):
    path = write_sizing(tmp_path, set_value(["group", group], "l_um", length))
    output = tmp_path / "pcf_ota.sch"
    result = run_cli("schematic", path, "-o", output)
    assert result.returncode == 0, result.stderr
    assert f"{{name={device}\nl={length}u\n" in output.read_text()


def test_kit_not_on_this_machine(tmp_path):
    path = write_sizing(tmp_path, set_value([], "kit", "nokit"))
    check_refused(tmp_path, path, "kit: 'nokit'")


def test_kit_without_the_devices(tmp_path):
    # Give a made-up kit a folder, so that only the kit check of the sizing file can refuse it
    pdk_root = tmp_path / "pdk"
    (pdk_root / "nokit").mkdir(parents=True)
    path = write_sizing(tmp_path, set_value([], "kit", "nokit"))
    check_refused(tmp_path, path, "kit: 'nokit' has no devices", pdk_root=pdk_root)


def test_cell_without_topology(tmp_path):
    path = write_sizing(tmp_path, set_value([], "cell", "other_ota"))
    check_refused(tmp_path, path, "cell: 'other_ota'")


def test_failed_run_keeps_the_previous_schematic(tmp_path):
    path = write_sizing(tmp_path, remove_value(["group", "pair"], "w_um"))
    output = tmp_path / "pcf_ota.sch"
    output.write_text("previous\n")
    result = run_cli("schematic", path, "-o", output)
    assert result.returncode == 2
    assert output.read_text() == "previous\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["pcf_ota.sch", "sizing.toml"]


def test_committed_buffer_schematic_is_current(tmp_path):
    fresh = tmp_path / "classab_buffer.sch"
    result = run_cli("schematic", "designs/classab_buffer/sizing.toml", "-o", fresh)
    assert result.returncode == 0, result.stderr
    assert fresh.read_bytes() == (REPO / "designs" / "classab_buffer" / "classab_buffer.sch").read_bytes(), (
        "designs/classab_buffer/classab_buffer.sch is stale, rerun: boxsizer schematic designs/classab_buffer/sizing.toml"
    )


def test_buffer_netlist_holds_every_device_of_the_topology():
    """The netlist that xschem writes from the buffer's schematic names each transistor and capacitor once,
    on the nets of the topology."""
    from boxsizer.blocks.classab_buffer import topology as buffer
    netlist = REPO / "build" / "classab_buffer" / "classab_buffer.spice"
    if not netlist.is_file():
        pytest.skip("make netlist writes build/classab_buffer/classab_buffer.spice")
    lines = {line.split()[0]: line.split() for line in netlist.read_text().splitlines() if line.startswith("X")}
    assert sorted(lines) == sorted(f"X{name}" for name in list(buffer.TRANSISTORS) + list(buffer.CAPACITORS))
    for name, nets in buffer.TRANSISTORS.items():
        assert lines[f"X{name}"][1:5] == list(nets), name
    for name, nets in buffer.CAPACITORS.items():
        assert lines[f"X{name}"][1:3] == list(nets), name
