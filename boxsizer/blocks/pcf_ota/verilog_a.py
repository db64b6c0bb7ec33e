# Verilog-A model of pcf_ota

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ... import ngspice, optimize, pcf, sizing, tables
from ...openvaf import VerilogAError
from . import bias
from .topology import PORTS

CORNER = "tt"

# Agreement that the model must keep with the transistor netlist in the ac bench
GAIN_LIMIT_DB = 1.0
GBW_LIMIT = 0.10
MARGIN_LIMIT_DEG = 5.0

PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", re.MULTILINE)
DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}
PRE_OSDI = re.compile(r"^(\s*pre_osdi\s+)(\S+)\s*$", re.MULTILINE)


# Parameters of the model, in the order the file declares them, with their unit and meaning
PARAMETERS = (
    ("gm1", "S", "transconductance of M1 and M2"),
    ("r1", "Ohm", "differential resistance of N1 and N2 to ground, (1)"),
    ("g1cm", "S", "common-mode conductance of N1 and N2 to ground"),
    ("c1", "F", "capacitance of N1 and N2, (8)"),
    ("gm5", "S", "transconductance of M5 and M6 that the cascodes pass on"),
    ("gmcas", "S", "gm + gmb of the cascodes M7 and M8"),
    ("c3", "F", "capacitance of the cascode nodes N3 and N4"),
    ("r2", "Ohm", "differential resistance of each output to ground, (2)"),
    ("g2cm", "S", "common-mode conductance of each output to ground"),
    ("c2", "F", "capacitance of each output with the bottom plate of Cc, (10)"),
    ("cc", "F", "compensation capacitors Cc1 and Cc2"),
    ("tin", "s", "transcapacitance delay Cdg/gm of M1"),
    ("tdrv", "s", "transcapacitance delay of M5 and M7"),
    ("vocm", "V", "output common mode"),
    ("idd", "A", "supply current, the reference included"),
    ("iref", "A", "reference current drawn out of IBIAS"),
    ("vref", "V", "VDD to IBIAS at iref"),
    ("gref", "S", "slope of the reference diode MB1"),
)


@dataclass(frozen=True)
class Model:
    """Values of the model in SI units, as the file declares them."""

    values: dict
    conditions: str = ""

    def __getitem__(self, name):
        return self.values[name]

    def small_signal(self):
        """Arguments of pcf.polynomials without the load."""
        v = self.values
        return dict(gm1=v["gm1"], r1=v["r1"], c1=v["c1"], gm5=v["gm5"], r2=v["r2"], c2=v["c2"], cc=v["cc"],
                    cascode_pole=v["gmcas"] / v["c3"], input_delay=v["tin"], driver_delay=v["tdrv"])

    def dc_gain(self):
        v = self.values
        return pcf.dc_gain(v["gm1"], v["r1"], v["gm5"], v["r2"])

    def loop_figures(self, cload):
        """GBW in Hz and phase margin in degrees at a load on each output, from (16) with the cascode node."""
        return pcf.loop_figures(*pcf.polynomials(cload=cload, **self.small_signal()))


# Values from the tables

def model_values(loaded, spec, table_set, corner_name=CORNER):
    """Small-signal and bias values of a loaded sizing at one corner of the specification."""
    corner = next((corner for corner in spec.corners if corner.name == corner_name), None)
    if corner is None:
        raise VerilogAError(f"{spec.path}: the specification has no corner {corner_name}")
    sizes = {name: (group.w_um, group.l_um, group.finger_width_um) for name, group in loaded.groups.items()}
    point = bias.operating_point(table_set, corner.name, sizes, loaded.ibias_ua * 1e-6, corner.vdd, corner.params["vicm"])
    if bool(point.off_grid):
        raise VerilogAError(f"{loaded.path}: the operating point at {corner.name} lies outside the tables")
    values = {name: float(value) for name, value in bias.small_signal(point).items()}

    # Cc and its bottom plate on OUTP, as the optimiser counts them
    cc = optimize.capacitor(corner, loaded.cc_w_um)
    r1 = pcf.r1(values["gds1"], values["gds3a"], values["gds3b"], values["gm3a"], values["gm3b"])
    r2 = pcf.r2(values["gds5"], values["gm7"], values["gmb7"], values["gds7"], values["gds9a"], values["gds9b"],
                values["gm9a"], values["gm9b"])
    cascode = pcf.cascode_resistance(values["gds5"], values["gm7"], values["gmb7"], values["gds7"])
    reference = point.devices["ref"]
    found = {
        "gm1": values["gm1"], "r1": float(r1),
        "g1cm": values["gds1"] + values["gds3a"] + values["gds3b"] + values["gm3a"] + values["gm3b"],
        "c1": values["c1"], "gm5": values["gm5"], "gmcas": values["gm7"] + values["gmb7"], "c3": values["c3"],
        "r2": float(r2),
        "g2cm": 1 / float(cascode) + values["gds9a"] + values["gds9b"] + values["gm9a"] + values["gm9b"],
        "c2": values["c2"] + spec.cap_bottom_fraction * cc, "cc": cc,
        "tin": values["input_delay"], "tdrv": values["driver_delay"],
        "vocm": float(point.nodes["out"]), "idd": float(point.currents["supply"]),
        "iref": loaded.ibias_ua * 1e-6, "vref": float(point.nodes["vref"]),
        "gref": float(reference["gm"] + reference["gds"]),
    }
    conditions = f"{corner.name}, {corner.vdd:g} V, {corner.temp:g} C and an input common mode of {corner.params['vicm']:g} V"
    return Model(found, conditions)


# Text of the model

def number(value):
    """Seven significant digits, enough to hold the tables' figures and short enough to stay the same on rebuild."""
    return f"{value:.6e}"


def render(model, command):
    """The Verilog-A source of the model."""
    width = max(len(name) for name, _, _ in PARAMETERS)
    cload = 5e-12
    gbw_hz, margin = model.loop_figures(cload)
    lines = [
        "// pcf_ota behavioural model",
        f"// Generated by `{command}` from the device tables at {CORNER}; do not edit.",
        f"// Small-signal model of the block around its balanced operating point at {model.conditions}.",
        "// The load connected to OUTP and OUTN adds to C2, so it sets the poles as in the transistor netlist.",
        f"// The values give {20 * math.log10(abs(model.dc_gain())):.2f} dB of DC gain and, with {cload * 1e12:g} pF on each output,",
        f"// a GBW of {gbw_hz / 1e6:.2f} MHz and a phase margin of {margin:.2f} deg by (16).",
        "",
        '`include "disciplines.vams"',
        "",
        f"module pcf_ota({', '.join(name for name, _, _ in PORTS)});",
    ]
    for name, direction, about in PORTS:
        lines.append(f"    {DIRECTIONS[direction]} {name};")
    lines += [f"    electrical {', '.join(name for name, _, _ in PORTS)};",
              "    electrical n1, n2, n3, n4;", ""]
    for name, unit, about in PARAMETERS:
        declared = f"parameter real {name:<{width}} = {number(model[name])}"
        bound = " from [0:inf)" if name not in ("r1", "r2") else ""
        lines.append(f"    {declared + bound + ';':<52} // {unit}, {about}")
    lines += [
        "",
        "    analog begin",
        "        // First stage, the pair into the cross-coupled load",
        "        I(n1, VSS) <+ 0.5 * gm1 * (V(INP, INN) - tin * ddt(V(INP, INN)));",
        "        I(n2, VSS) <+ -0.5 * gm1 * (V(INP, INN) - tin * ddt(V(INP, INN)));",
        "        I(n1, VSS) <+ 0.5 * V(n1, n2) / r1 + 0.5 * g1cm * (V(n1, VSS) + V(n2, VSS));",
        "        I(n2, VSS) <+ 0.5 * V(n2, n1) / r1 + 0.5 * g1cm * (V(n1, VSS) + V(n2, VSS));",
        "        I(n1, VSS) <+ c1 * ddt(V(n1, VSS));",
        "        I(n2, VSS) <+ c1 * ddt(V(n2, VSS));",
        "",
        "        // Drivers into the cascode nodes, whose capacitance sets the cascode pole",
        "        I(n3, VSS) <+ gm5 * (V(n1, VSS) - tdrv * ddt(V(n1, VSS))) + gmcas * V(n3, VSS);",
        "        I(n4, VSS) <+ gm5 * (V(n2, VSS) - tdrv * ddt(V(n2, VSS))) + gmcas * V(n4, VSS);",
        "        I(n3, VSS) <+ c3 * ddt(V(n3, VSS));",
        "        I(n4, VSS) <+ c3 * ddt(V(n4, VSS));",
        "",
        "        // Cascodes into the cross-coupled output load, held at the output common mode",
        "        I(VSS, OUTP) <+ gmcas * V(n3, VSS);",
        "        I(VSS, OUTN) <+ gmcas * V(n4, VSS);",
        "        I(OUTP, VSS) <+ 0.5 * V(OUTP, OUTN) / r2 + g2cm * (0.5 * (V(OUTP, VSS) + V(OUTN, VSS)) - vocm);",
        "        I(OUTN, VSS) <+ 0.5 * V(OUTN, OUTP) / r2 + g2cm * (0.5 * (V(OUTP, VSS) + V(OUTN, VSS)) - vocm);",
        "        I(OUTP, VSS) <+ c2 * ddt(V(OUTP, VSS));",
        "        I(OUTN, VSS) <+ c2 * ddt(V(OUTN, VSS));",
        "",
        "        // Compensation, each first-stage node to the output of the same polarity",
        "        I(n1, OUTN) <+ cc * ddt(V(n1, OUTN));",
        "        I(n2, OUTP) <+ cc * ddt(V(n2, OUTP));",
        "",
        "        // Reference diode MB1 and the rest of the supply current",
        "        I(VDD, IBIAS) <+ iref + gref * (V(VDD, IBIAS) - vref);",
        "        I(VDD, VSS) <+ idd - iref;",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def read(path):
    """Values of a model file, read back from its parameter lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise VerilogAError(f"{path}: no such model; run 'make model' first") from None
    except UnicodeDecodeError:
        raise VerilogAError(f"{path}: not a text file") from None
    found = {}
    for name, value in PARAMETER.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise VerilogAError(f"{path}: parameter {name} = {value!r} is not a number") from None
    missing = [name for name, _, _ in PARAMETERS if name not in found]
    if missing:
        raise VerilogAError(f"{path}: no parameter {', '.join(missing)}")
    bad = [name for name in found if not math.isfinite(found[name])]
    if bad:
        raise VerilogAError(f"{path}: parameter {', '.join(bad)} is not finite")
    return Model({name: found[name] for name, _, _ in PARAMETERS})


# Benches on the model

def render_bench(bench, netlist, models=(), **parameters):
    """A bench as text, as ngspice.render_bench gives it, with its pre_osdi path made absolute.

    The bench names the library relative to its own folder. ngspice reads a relative
    path against the folder of the deck it runs, which is a temporary one.
    """
    bench = Path(bench)
    text = ngspice.render_bench(bench, netlist, models, **parameters)
    found = PRE_OSDI.findall(text)
    if len(found) != 1:
        raise VerilogAError(f"{bench}: needs exactly one pre_osdi line, not {len(found)}")
    library = (bench.parent / found[0][1]).resolve()
    if not library.is_file():
        raise VerilogAError(f"{bench}: {library} does not exist; run 'make model' first")
    return PRE_OSDI.sub(lambda match: f"{match[1]}{library}", text)


# Agreement with the transistor netlist

def misses(model, netlist):
    """Figures of the ac bench on which the model and the netlist differ by more than the limits, as text."""
    for name in ("gain_db", "gbw_mhz", "pm_deg"):
        for owner, figures in (("model", model), ("netlist", netlist)):
            value = figures.get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise VerilogAError(f"the {owner} has no usable {name}: {value!r}")
    if netlist["gbw_mhz"] <= 0:
        raise VerilogAError(f"the netlist's GBW of {netlist['gbw_mhz']} MHz is not above zero")
    found = []
    gain = model["gain_db"] - netlist["gain_db"]
    if abs(gain) > GAIN_LIMIT_DB:
        found.append(f"gain {model['gain_db']:.2f} dB against {netlist['gain_db']:.2f} dB ({gain:+.2f} dB)")
    gbw = model["gbw_mhz"] / netlist["gbw_mhz"] - 1
    if abs(gbw) > GBW_LIMIT:
        found.append(f"GBW {model['gbw_mhz']:.3f} MHz against {netlist['gbw_mhz']:.3f} MHz ({gbw:+.1%})")
    margin = model["pm_deg"] - netlist["pm_deg"]
    if abs(margin) > MARGIN_LIMIT_DEG:
        found.append(f"phase margin {model['pm_deg']:.2f} deg against {netlist['pm_deg']:.2f} deg ({margin:+.2f} deg)")
    return found


def write_model(sizing_path, spec_path, command):
    """Load a sizing and its specification and return the text of its model."""
    loaded = sizing.load(sizing_path)
    spec = optimize.load_spec(spec_path)
    return render(model_values(loaded, spec, tables.Tables(spec.tables)), command)
