# Common-source amplifier as a second block of the sizing tool

import types
from dataclasses import dataclass

import numpy as np

from boxsizer import optimize, tables
from boxsizer.optimize import SpecError, Variable, number, picofarads

NAME = "toy_amp"
DEVICE = "sg13_hv_nmos"

# An NMOS with an ideal current load, its drain held at half the supply
topology = types.SimpleNamespace(PORTS=[("IN", "in", "gate"), ("OUT", "out", "drain")],
                                 TRANSISTORS={"M1": ("OUT", "IN", "VSS", "VSS")}, CAPACITORS={})
VARIABLES = (Variable("l", 0.45, 10.0), Variable("w", 1.0, 200.0))
GUARD = {"gain_db": (0, 10)}


@dataclass
class Settings:
    current_ua: float
    gain_db: float
    gbw_mhz: float
    cload_pf: float


@dataclass
class Design:
    w: np.ndarray
    l: np.ndarray
    area_um2: np.ndarray


def read_settings(data, spec):
    gain, gbw = spec.rows.get("gain"), spec.rows.get("gbw")
    if gain is None or gbw is None or gain.min is None or gbw.min is None:
        raise SpecError(spec.sources["limits"], "spec", "needs the rows gain and gbw with a min")
    return Settings(float(number(data.get("bias"), "current_ua", spec.path, "bias.", 0.1, 1000)), gain.min, gbw.min,
                    picofarads(gbw.at.get("cload"), spec.sources["limits"], "spec.gbw.at.cload"))


def without_wiring(spec):
    return spec


def decode(x, spec, smooth=False):
    x = np.atleast_2d(np.asarray(x, dtype=float))
    grid = (lambda value: value) if smooth else optimize.snap
    w, l = grid(x[:, 1]), grid(x[:, 0])
    return Design(w, l, w * l)


def layout_constraints(design, spec):
    return []


def evaluate_corner(design, spec, table_set, corner, smooth=False, shared=None):
    device = tables.Device(table_set, DEVICE, corner.name)
    vds = np.full(len(design.w), corner.vdd / 2)
    vgs = device.vgs_for_current(design.l, spec.current_ua * 1e-6 / design.w, vds, 0.0 * vds, held=True)[0]
    values = device.at(design.l, vgs, vds, 0.0 * vds, ("gm", "gds"))
    gain_db = 20 * np.log10(values["gm"] / values["gds"])
    gbw_mhz = values["gm"] * design.w / (2 * np.pi * spec.cload_pf * 1e-12) / 1e6
    held = [("gain", None, (gain_db - spec.gain_db - spec.guard["gain_db"]) / 10),
            ("gbw", spec.cload_pf, gbw_mhz / spec.gbw_mhz - 1)]
    return held, {"gain_db": gain_db, "gbw_mhz": gbw_mhz}


def grid_steps(candidate, design, spec):
    return [(1, optimize.GRID_UM)]


def sizing_text(spec, evaluation, command, schematic=None):
    return (f"# Sizing of {NAME} by `{command}`\nw_um = {evaluation.design.w[0]:.2f}\n"
            f"l_um = {evaluation.design.l[0]:.2f}\n")
