# Operating point from the tables against ngspice

import numpy as np
import pytest

from boxsizer import ngspice, sizing, tables
from boxsizer.blocks.pcf_ota import bias, topology
from tests.test_tables_agree import FOLDER

SIZING = "designs/pcf_ota/sizing.toml"

# One device of each group, with the instance ngspice names it by
PROBED = {"pair": "xm1", "load1a": "xm3a", "load1b": "xm3b", "driver": "xm5", "cascode": "xm7",
          "load2a": "xm9a", "load2b": "xm9b", "casdiode": "xmb3", "tail1": "xmt1"}
NODES = {"tail1": "tail1", "tail2": "tail2", "n1": "n1", "n3": "n3", "out": "outp", "vcas": "vcas", "vref": "ibias"}
CORNERS = {"tt": ("tt", 27, 3.3), "ss_hot": ("ss", 125, 3.0), "ff_cold": ("ff", -40, 3.6)}


def hand_sizes():
    loaded = sizing.load(SIZING)
    return loaded, {name: (group.w_um, group.l_um, group.finger_width_um) for name, group in loaded.groups.items()}


def netlist(loaded, sizes, process, temp, vdd):
    """The block flat at one corner, inputs at 1.0 V."""
    group_of = {device: name for name, group in loaded.groups.items() for device in group.devices}
    lines = [f"* pcf_ota operating point", f".lib cornerMOShv.lib mos_{process}", f".temp {temp}",
             f"VDD vdd 0 {vdd}", "VSS vss 0 0", "IBIAS ibias 0 10u", "VINP inp 0 1.0", "VINN inn 0 1.0"]
    for device, terminals in topology.TRANSISTORS.items():
        group = group_of[device]
        w, l, finger = sizes[group]
        fingers = round(w / finger)
        lines.append(f"X{device} {' '.join(terminals)} {loaded.groups[group].model} w={w}u l={l}u ng={fingers}".lower())
    lines += [".control", "op"]
    for name, net in NODES.items():
        lines += [f"let v_{name} = v({net})", f"print v_{name}"]
    for group, instance in PROBED.items():
        model = loaded.groups[group].model
        for quantity in ("gm", "gds"):
            lines += [f"let {group}_{quantity} = @n.{instance}.n{model}[{quantity}]", f"print {group}_{quantity}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("corner", CORNERS)
def test_operating_point_agrees_with_ngspice(corner):
    loaded, sizes = hand_sizes()
    process, temp, vdd = CORNERS[corner]
    figures = [f"v_{name}" for name in NODES] + [f"{g}_{q}" for g in PROBED for q in ("gm", "gds")]
    direct = ngspice.run(netlist(loaded, sizes, process, temp, vdd), figures, f"op_{corner}.sp")
    point = bias.operating_point(tables.Tables(FOLDER), corner, sizes, 10e-6, vdd, 1.0)

    # The reference node is solved as the source-gate voltage of MB1
    direct["v_vref"] = vdd - direct["v_vref"]
    print(f"{corner}: node errors in mV " + ", ".join(f"{n} {1e3 * (float(point.nodes[n]) - direct[f'v_{n}']):+.1f}" for n in NODES))
    for name in NODES:
        assert float(point.nodes[name]) == pytest.approx(direct[f"v_{name}"], abs=0.01), name
    for group in PROBED:
        for quantity in ("gm", "gds"):
            error = float(point.devices[group][quantity]) / abs(direct[f"{group}_{quantity}"]) - 1
            print(f"  {group} {quantity} {100 * error:+.1f} %")
            assert abs(error) < 0.03, (group, quantity)
    assert not point.off_grid


def test_candidates_solve_like_single_points():
    loaded, sizes = hand_sizes()
    table_set = tables.Tables(FOLDER)
    scales = np.array([0.8, 1.0, 1.25])
    many = {name: (w * scales, l, finger) for name, (w, l, finger) in sizes.items()}
    together = bias.operating_point(table_set, "tt", many, 10e-6, 3.3, 1.0)
    for index, scale in enumerate(scales):
        one = {name: (w * scale, l, finger) for name, (w, l, finger) in sizes.items()}
        alone = bias.operating_point(table_set, "tt", one, 10e-6, 3.3, 1.0)
        assert together.nodes["n1"][index] == pytest.approx(float(alone.nodes["n1"]), abs=1e-6)
        assert together.devices["pair"]["gm"][index] == pytest.approx(float(alone.devices["pair"]["gm"]), rel=1e-6)


def test_starved_device_is_flagged():
    loaded, sizes = hand_sizes()
    # A reference diode far too narrow for 10 uA needs more than the table's 3.6 V of VGS.
    sizes["ref"] = (1e-3, sizes["ref"][1])
    point = bias.operating_point(tables.Tables(FOLDER), "tt", sizes, 10e-6, 3.3, 1.0)
    assert point.off_grid
