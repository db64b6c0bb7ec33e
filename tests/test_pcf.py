# Equations of pcf_ota against sympy and the paper

import functools
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy

from boxsizer import pcf
from boxsizer.blocks.pcf_ota import topology

ROOT = Path(__file__).resolve().parents[1]
VALUES = tomllib.loads((ROOT / "tests" / "cases" / "pcf_values.toml").read_text())
FREQUENCIES = np.logspace(3, 9, 10)

s = sympy.Symbol("s")
vid = sympy.Symbol("vid")


def values_of(name, **changes):
    values = dict(VALUES[name])
    values.pop("about")
    cload = values.pop("cload")
    return pcf.SmallSignal(**(values | changes)), cload


def gm3b_for(values, resistance):
    """gm3b that gives R1 = resistance with the other values of (1) kept."""
    return values.gds1 + values.gds3a + values.gds3b + values.gm3a - 1 / resistance


class Circuit:
    """Node equations of small-signal elements placed on the nets of the topology."""

    def __init__(self, unknowns, fixed):
        self.unknowns = {node: sympy.Symbol(f"v_{node}") for node in unknowns}
        self.fixed = fixed
        self.leaving = {node: sympy.Integer(0) for node in unknowns}

    def voltage(self, node):
        return self.unknowns.get(node, self.fixed.get(node, sympy.Integer(0)))

    def admittance(self, first, second, value):
        current = value * (self.voltage(first) - self.voltage(second))
        self.inject(first, current)
        self.inject(second, -current)

    def inject(self, node, current):
        if node in self.leaving:
            self.leaving[node] += current

    def transistor(self, name, gm=0, gmb=0, gds=0):
        drain, gate, source, body = topology.TRANSISTORS[name]
        current = (gm * (self.voltage(gate) - self.voltage(source))
                   + gmb * (self.voltage(body) - self.voltage(source))
                   + gds * (self.voltage(drain) - self.voltage(source)))
        self.inject(drain, current)
        self.inject(source, -current)

    def solve(self):
        symbols = list(self.unknowns.values())
        matrix, vector = sympy.linear_eq_to_matrix(list(self.leaving.values()), symbols)
        solution = matrix.LUsolve(vector)
        return {node: sympy.cancel(solution[index]) for index, node in enumerate(self.unknowns)}


SYMBOLS = sympy.symbols("gm1 r1 c1 gm5 r2 c2 cc cload gm7 gmb7 c3")
gm1, r1, c1, gm5, r2, c2, cc, cload, gm7, gmb7, c3 = SYMBOLS


def exact(value):
    return sympy.Rational(repr(float(value)))


def full_differential_gain(numbers):
    """Vod/Vid of the model of Fig. 5 drawn for both halves on the nets of the topology, with the cascode node.

    numbers gives every element value, so the solution is a rational function of s alone.
    """
    value = {symbol: exact(number) for symbol, number in numbers.items()}
    circuit = Circuit(["N1", "N2", "N3", "N4", "OUTP", "OUTN"], {"INP": vid / 2, "INN": -vid / 2})

    # Place the input pair, the drivers and the cascodes on their nets
    for name in ("M1", "M2"):
        circuit.transistor(name, gm=value[gm1])
    for name in ("M5", "M6"):
        circuit.transistor(name, gm=value[gm5])
    for name in ("M7", "M8"):
        circuit.transistor(name, gm=value[gm7], gmb=value[gmb7])

    # Lump each stage's output into R and C, and place Cc as the topology joins it
    for node in ("N1", "N2"):
        circuit.admittance(node, "VSS", 1 / value[r1] + s * value[c1])
    for node in ("N3", "N4"):
        circuit.admittance(node, "VSS", s * value[c3])
    for node in ("OUTP", "OUTN"):
        circuit.admittance(node, "VSS", 1 / value[r2] + s * (value[c2] + value[cload]))
    for first, second in topology.CAPACITORS.values():
        circuit.admittance(first, second, s * value[cc])

    voltages = circuit.solve()
    return sympy.cancel((voltages["OUTP"] - voltages["OUTN"]) / vid)


@functools.cache
def half_circuit_gain():
    """Vod/Vid from the node equations (13) and (14) as printed."""
    v1, vod = sympy.symbols("v1 vod")
    first = gm1 * vid + v1 / r1 + c1 * s * v1 + cc * s * (v1 + vod)
    second = gm5 * v1 + vod / r2 + (c2 + cload) * s * vod + cc * s * (vod + v1)
    solution = sympy.solve([first, second], [v1, vod], dict=True)[0]
    return sympy.simplify(solution[vod] / vid)


def paper_gain():
    """(16) with alpha and beta of (17) and (18), written out from the paper."""
    alpha = r2 * (c2 + cload + cc * (1 - gm5 * r1)) + (cc + c1) * r1
    beta = r1 * r2 * ((c2 + cload) * (c1 + cc) + c1 * cc)
    return gm1 * r1 * gm5 * r2 * (1 + cc / gm5 * s) / (1 + alpha * s + beta * s**2)


# Node equations against (16)

def test_half_circuit_gives_16():
    print("comparing the solution of (13) and (14) with (16)")
    assert sympy.simplify(half_circuit_gain() - paper_gain()) == 0


@pytest.mark.parametrize("name", list(VALUES))
def test_both_halves_reduce_to_half_circuit(name):
    values, load = values_of(name)
    numbers = {gm1: values.gm1, r1: values.r1, c1: values.c1, gm5: values.gm5, r2: values.r2, c2: values.c2,
               cc: values.cc, cload: load, gm7: values.gm7, gmb7: values.gmb7, c3: 0.0}
    print(f"{name}: comparing the full differential solution without the cascode node with (13) and (14)")
    half = half_circuit_gain().subs({symbol: exact(number) for symbol, number in numbers.items()})
    assert sympy.cancel(full_differential_gain(numbers) - half) == 0


def test_outp_follows_inp():
    gain = half_circuit_gain().subs(s, 0)
    print(f"DC gain of (13) and (14): {gain}")
    assert sympy.simplify(gain - gm1 * r1 * gm5 * r2) == 0
    values, load = values_of("first_sizing_5p")
    numbers = {gm1: values.gm1, r1: values.r1, c1: values.c1, gm5: values.gm5, r2: values.r2, c2: values.c2,
               cc: values.cc, cload: load, gm7: values.gm7, gmb7: values.gmb7, c3: values.c3}
    assert full_differential_gain(numbers).subs(s, 0) > 0


@pytest.mark.parametrize("name", list(VALUES))
def test_sympy_agrees_with_16(name):
    values, load = values_of(name)
    numbers = {gm1: values.gm1, r1: values.r1, c1: values.c1, gm5: values.gm5, r2: values.r2, c2: values.c2,
               cc: values.cc, cload: load, gm7: values.gm7, gmb7: values.gmb7, c3: values.c3}
    print(f"{name}: solving the six node equations with sympy")
    solved = sympy.lambdify(s, full_differential_gain(numbers), "numpy")
    print(f"{name}: gm5R1 = {values.gm5 * values.r1:.2f}")

    worst_magnitude, worst_phase = 0.0, 0.0
    for frequency in FREQUENCIES:
        expected = complex(solved(2j * math.pi * frequency))
        predicted = complex(pcf.response(values, load, frequency))
        magnitude = abs(predicted) / abs(expected) - 1
        turned = math.degrees(math.remainder(np.angle(predicted) - np.angle(expected), 2 * math.pi))
        assert abs(magnitude) < 0.02, f"{name}: {magnitude:+.2%} in magnitude at {frequency:.4g} Hz"
        assert abs(turned) < 2.0, f"{name}: {turned:+.2f} deg in phase at {frequency:.4g} Hz"
        worst_magnitude = max(worst_magnitude, abs(magnitude))
        worst_phase = max(worst_phase, abs(turned))
    print(f"{name}: worst {worst_magnitude:.2e} in magnitude and {worst_phase:.2e} deg in phase")


def test_sets_cover_gm5r1_above_one():
    products = sorted(values_of(name)[0].gm5 * values_of(name)[0].r1 for name in VALUES)
    print(f"gm5R1 of the sets: {', '.join(f'{product:.2f}' for product in products)}")
    assert len(products) >= 3 and products[0] < 1 < products[-1]


# Output resistances (1) and (2) from the load devices

def test_r1_from_load_devices():
    gds1, gm3a, gds3a, gm3b, gds3b, current = sympy.symbols("gds1 gm3a gds3a gm3b gds3b i")
    circuit = Circuit(["N1", "N2"], {})
    circuit.transistor("M1", gds=gds1)
    circuit.transistor("M2", gds=gds1)
    circuit.transistor("M3a", gm=gm3a, gds=gds3a)
    circuit.transistor("M4a", gm=gm3a, gds=gds3a)
    circuit.transistor("M3b", gm=gm3b, gds=gds3b)
    circuit.transistor("M4b", gm=gm3b, gds=gds3b)

    # Drive a differential test current into N1 and out of N2
    circuit.inject("N1", -current)
    circuit.inject("N2", current)
    resistance = circuit.solve()["N1"] / current
    print(f"R1 of the load pair: {resistance}")
    assert sympy.simplify(resistance - 1 / (gds1 + gds3a + gds3b + gm3a - gm3b)) == 0

    # Check the coded (1) and (11) against it, with unequal loads in both orders
    for numbers in ((7.9e-6, 357.6e-6, 4.4e-6, 242.4e-6, 3.0e-6), (7.9e-6, 242.4e-6, 3.0e-6, 250.0e-6, 4.4e-6)):
        expected = float(resistance.subs(dict(zip((gds1, gm3a, gds3a, gm3b, gds3b), numbers))))
        assert pcf.r1(numbers[0], numbers[2], numbers[4], numbers[1], numbers[3]) == pytest.approx(expected, rel=1e-12)
    assert pcf.r1_nominal(7.9e-6, 4.4e-6) == pytest.approx(pcf.r1(7.9e-6, 4.4e-6, 4.4e-6, 300e-6, 300e-6), rel=1e-12)


def test_r2_from_load_and_cascode_devices():
    gds5, gm7, gmb7, gds7, gm9a, gds9a, gm9b, gds9b, current = sympy.symbols(
        "gds5 gm7 gmb7 gds7 gm9a gds9a gm9b gds9b i")
    circuit = Circuit(["N3", "N4", "OUTP", "OUTN"], {})
    for name in ("M5", "M6"):
        circuit.transistor(name, gds=gds5)
    for name in ("M7", "M8"):
        circuit.transistor(name, gm=gm7, gmb=gmb7, gds=gds7)
    for name in ("M9a", "M10a"):
        circuit.transistor(name, gm=gm9a, gds=gds9a)
    for name in ("M9b", "M10b"):
        circuit.transistor(name, gm=gm9b, gds=gds9b)
    circuit.inject("OUTP", -current)
    circuit.inject("OUTN", current)
    resistance = circuit.solve()["OUTP"] / current
    print(f"R2 of the second stage: {resistance}")

    numbers = dict(zip((gds5, gm7, gmb7, gds7, gm9a, gds9a, gm9b, gds9b),
                       (4.92e-6, 428e-6, 128e-6, 7.32e-6, 64.8e-6, 0.07e-6, 64.475e-6, 0.06e-6)))
    expected = float(resistance.subs(numbers))
    coded = pcf.r2(*(numbers[symbol] for symbol in (gds5, gm7, gmb7, gds7, gds9a, gds9b, gm9a, gm9b)))
    print(f"R2 = {coded:.6g} Ohm from (2), {expected:.6g} Ohm from the node equations")
    assert coded == pytest.approx(expected, rel=1e-9)

    # Equal loads give (12)
    equal = numbers | {gm9b: numbers[gm9a], gds9b: numbers[gds9a]}
    assert pcf.r2_nominal(4.92e-6, 428e-6, 128e-6, 7.32e-6, 0.07e-6) == pytest.approx(
        float(resistance.subs(equal)), rel=1e-9)


def test_cascode_passes_most_of_gm5():
    # (14) takes the current into OUTP as gm5 V1. With ro5 finite the cascode
    # passes only (gm7 + gmb7 + gds7)/(gm7 + gmb7 + gds7 + gds5) of it, which
    # the paper's model and boxsizer.pcf leave out.
    gds5, gds7, unit = sympy.symbols("gds5 gds7 v_N1")
    circuit = Circuit(["N3"], {"N1": unit})
    circuit.transistor("M5", gm=gm5, gds=gds5)
    circuit.transistor("M7", gm=gm7, gmb=gmb7, gds=gds7)
    cascode = circuit.solve()["N3"]

    # Take the current that M7 pushes into OUTP, held at ground
    drain, gate, source, body = topology.TRANSISTORS["M7"]
    assert (drain, source) == ("OUTP", "N3")
    into_output = (gm7 + gmb7 + gds7) * cascode
    passed = sympy.cancel(-into_output / (gm5 * unit))
    assert sympy.simplify(passed - (gm7 + gmb7 + gds7) / (gm7 + gmb7 + gds7 + gds5)) == 0
    for name in ("paper_table1", "first_sizing_5p"):
        values, _ = values_of(name)
        fraction = float(passed.subs({gm7: values.gm7, gmb7: values.gmb7, gds7: values.gds7, gds5: values.gds5}))
        print(f"{name}: the cascode passes {fraction:.4f} of gm5")


# Node capacitances (8) to (10) from the device capacitances

DEVICE_CAPACITANCES = {
    "M1": "1", "M2": "1", "M3a": "3a", "M4a": "3a", "M3b": "3b", "M4b": "3b",
    "M5": "5", "M6": "5", "M7": "7", "M8": "7", "M9a": "9a", "M10a": "9a", "M9b": "9b", "M10b": "9b",
}


def node_capacitance(node, voltages):
    """Capacitance at node in differential mode, from cgs, cgd and cdb of every device on its nets."""
    circuit = Circuit([node], voltages)
    for name, group in DEVICE_CAPACITANCES.items():
        drain, gate, source, body = topology.TRANSISTORS[name]
        for kind, first, second in (("cgs", gate, source), ("cgd", gate, drain), ("cdb", drain, body)):
            if first != second:
                circuit.admittance(first, second, sympy.Symbol(kind + group))
    unit = circuit.unknowns[node]
    return sympy.expand(circuit.leaving[node] / unit)


def test_c1_from_device_capacitances():
    n3_gain = sympy.Symbol("n3_gain")
    unit = sympy.Symbol("v_N1")

    # Hold the inputs still, as the paper's infinite Ac does
    capacitance = node_capacitance("N1", {"N2": -unit, "N3": n3_gain * unit, "N4": -n3_gain * unit})
    print(f"C1 from the nets: {capacitance}")
    names = ("cgs3a", "cdb3a", "cgs3b", "cdb3b", "cgd3b", "cgs5", "cgd5", "cdb1", "cgd1")
    symbols = [sympy.Symbol(name) for name in names]
    numbers = dict(zip(symbols, (21e-15, 6e-15, 12e-15, 4e-15, 1.5e-15, 16e-15, 2.2e-15, 50e-15, 31e-15)))
    for gain in (-1.0, -0.5):
        expected = float(capacitance.subs(numbers | {n3_gain: gain}))
        coded = pcf.c1(*(numbers[symbol] for symbol in symbols), n3_gain=gain)
        assert coded == pytest.approx(expected, rel=1e-12)

    # Equal halves give (9) as printed
    equal = {"cgs3a": 20e-15, "cdb3a": 5e-15, "cgs3b": 20e-15, "cdb3b": 5e-15, "cgd3b": 1.5e-15,
             "cgs5": 16e-15, "cgd5": 2.2e-15, "cdb1": 50e-15, "cgd1": 31e-15}
    printed = 2 * 20e-15 + 2 * 5e-15 + 4 * 1.5e-15 + 16e-15 + 2 * 2.2e-15 + 50e-15 + 31e-15
    assert pcf.c1(**equal) == pytest.approx(printed, rel=1e-12)


def test_miller_factor_of_cgd3b():
    # (8) writes the factor of Cgd3b as 1 - 1/Aa, but the capacitor joins N1
    # and N2 like Cgd4b, so the node equation gives 1 - Aa. Both are 2 at the
    # differential Aa = -1, so (9) stands.
    gain, unit, capacitance = sympy.symbols("Aa v_N1 cgd3b")
    circuit = Circuit(["N1"], {"N2": gain * unit})
    drain, gate, _, _ = topology.TRANSISTORS["M3b"]
    circuit.admittance(gate, drain, capacitance)
    factor = sympy.simplify(circuit.leaving["N1"] / (unit * capacitance))
    print(f"factor of Cgd3b at N1: {factor}")
    assert sympy.simplify(factor - (1 - gain)) == 0
    assert sympy.simplify(factor - (1 - 1 / gain)) != 0
    assert factor.subs(gain, -1) == (1 - 1 / gain).subs(gain, -1) == 2


def test_c2_from_device_capacitances():
    unit = sympy.Symbol("v_OUTP")
    capacitance = node_capacitance("OUTP", {"OUTN": -unit, "N3": 0, "N4": 0, "N1": 0, "N2": 0})
    print(f"C2 from the nets: {capacitance}")
    names = ("cgs9a", "cdb9a", "cgs9b", "cdb9b", "cgd9b", "cdb7", "cgd7")
    numbers = dict(zip(names, (600e-15, 10e-15, 590e-15, 9e-15, 2e-15, 8e-15, 3e-15)))
    expected = float(capacitance.subs({sympy.Symbol(name): value for name, value in numbers.items()}))
    assert pcf.c2(**numbers) == pytest.approx(expected, rel=1e-12)


# Table 2 of the paper from the values of Table 1

def test_paper_table2():
    values, load = values_of("paper_table1")
    gain_db = 20 * math.log10(values.dc_gain)
    dominant = abs(pcf.p1(values.gm5, values.r1, values.r2, values.c2, values.cc, load)) / 1e6
    second = abs(pcf.p2(values.gm5, values.r1, values.c1, values.r2, values.c2, values.cc, load)) / 1e6
    compensation = abs(pcf.zero(values.gm5, values.cc)) / 1e6
    print(f"A0 {gain_db:.3f} dB (82.98), p1 {dominant:.4f} Mrad/s (0.130), p2 {second:.3f} Mrad/s (83.855), "
          f"zero {compensation:.2f} Mrad/s (277.72)")

    # Check that the first form of (25) is the one that Table 2 used
    net = pcf.net_output_capacitance(values.c2, load, values.cc, values.gm5, values.r1)
    approximate = net / (values.r1 * ((values.c2 + load) * (values.c1 + values.cc) + values.c1 * values.cc)) / 1e6
    print(f"p2 from the second form of (25): {approximate:.3f} Mrad/s")
    assert abs(approximate - 83.855) > 10 * abs(second - 83.855)

    # Table 1 gives gm to two or three digits, so the zero lands 0.8 % high
    assert gain_db == pytest.approx(82.98, abs=0.01)
    assert dominant == pytest.approx(0.130, rel=0.005)
    assert second == pytest.approx(83.855, rel=0.0005)
    assert compensation == pytest.approx(277.72, rel=0.01)


def test_paper_cmrr_and_psrr():
    values, _ = values_of("paper_table1")
    common = pcf.cm_gain(gm1=4.22e-3, gmb1=1.17e-3, gds1=values.gds1, gm3a=values.gm3a, gds_tail1=1 / 4.98e3,
                         gm5=values.gm5, gmb5=0.049e-3, gds5=values.gds5, gm9a=values.gm9a, gds_tail2=1 / 54.6e3)
    cmrr_db = 20 * math.log10(values.dc_gain / common)
    resistance = pcf.cascode_resistance(values.gds5, values.gm7, values.gmb7, values.gds7)
    psrr_db = 20 * math.log10(pcf.psrr_plus(values.dc_gain, common, resistance, values.gm9a))
    supply = values.dc_gain / pcf.psrr_plus(values.dc_gain, common, resistance, values.gm9a)
    print(f"CMRR {cmrr_db:.2f} dB (125.9), supply gain of (6) {supply:.4f}, "
          f"PSRR+ {psrr_db:.2f} dB (82.98 from (7), 83.2 simulated)")
    assert cmrr_db == pytest.approx(125.9, abs=0.05)

    # Table 2 takes PSRR+ as A0 by (7). The supply gain of (6) is 0.981, not 1, which adds 0.17 dB.
    assert psrr_db == pytest.approx(82.98, abs=0.2)


def test_gbw_is_not_a0_times_p1():
    values, _ = values_of("paper_table1")

    # GBW and margin against the paper's simulated Table 3 and section 3
    simulated = {5e-12: (88.9, 68.7), 10e-12: (53.8, 61.7), 20e-12: (34.0, 57.9), 50e-12: (18.7, 60.3)}
    for load, (gbw_mhz, margin_deg) in simulated.items():
        single_pole = abs(values.dc_gain * pcf.p1(values.gm5, values.r1, values.r2, values.c2, values.cc, load))
        gbw = pcf.gbw(values, load)
        margin = pcf.phase_margin(values, load)
        print(f"{load * 1e12:.0f} pF: GBW {gbw / 1e6:.2f} MHz (simulated {gbw_mhz}), A0 p1 "
              f"{single_pole / 2 / math.pi / 1e6:.1f} MHz, margin {margin:.1f} deg (simulated {margin_deg})")
        assert gbw / 1e6 == pytest.approx(gbw_mhz, rel=0.1)
        assert margin == pytest.approx(margin_deg, abs=5)
        assert gbw < single_pole / 2 / math.pi
    assert pcf.gbw(values, 5e-12) < 0.4 * abs(values.dc_gain * pcf.p1(
        values.gm5, values.r1, values.r2, values.c2, values.cc, 5e-12)) / 2 / math.pi


# Stability bound (24) and the sign of R1 and R2

@pytest.mark.parametrize("step, inside", [(0.99, True), (1.01, False)])
def test_bound_24_edge(step, inside):
    values, load = values_of("first_sizing_5p")
    edge = (1 + (values.c2 + load) / values.cc) / values.gm5
    shifted = values_of("first_sizing_5p", gm3b=gm3b_for(values, step * edge))[0]
    slack = pcf.stability_slack(shifted.c2, load, shifted.cc, shifted.gm5, shifted.r1)
    largest = max(pcf.poles(shifted, load).real)
    print(f"R1 at {step} of the bound: gm5R1 = {shifted.gm5 * shifted.r1:.3f}, slack {slack:+.4f}, "
          f"largest real part of a pole {largest:.4g} rad/s")
    assert shifted.r1 > 0
    assert pcf.meets_bound(shifted.c2, load, shifted.cc, shifted.gm5, shifted.r1) is inside
    assert pcf.is_stable(shifted, load) is inside


def test_bound_24_at_its_edge_is_slightly_conservative():
    # (24) drops the (Cc + C1) R1 term of (17), so alpha is still positive on the bound
    values, load = values_of("first_sizing_5p")
    edge = (1 + (values.c2 + load) / values.cc) / values.gm5
    shifted = values_of("first_sizing_5p", gm3b=gm3b_for(values, edge))[0]
    slack = pcf.stability_slack(shifted.c2, load, shifted.cc, shifted.gm5, shifted.r1)
    print(f"on the bound: slack {slack:.2e}, stable {pcf.is_stable(shifted, load)}")
    assert abs(slack) < 1e-9
    assert pcf.is_stable(shifted, load)


def test_review_case_of_finding_2():
    # gm5R1 = 4 meets (24) with Cc = 1 pF, C2 = 0.3 pF and 5 pF, and 2.5 times R1 breaks it
    stage = dict(gm1=1.5e-3, c1=0.16e-12, gm5=248e-6, r2=1.9e6, c2=0.3e-12, cc=1e-12, cload=5e-12)
    for scale, inside in ((1.0, True), (2.5, False)):
        resistance = scale * 4 / stage["gm5"]
        numerator, denominator = pcf.polynomials(r1=resistance, **stage)
        largest = max(np.roots(denominator[::-1]).real)
        a = pcf.alpha(stage["gm5"], resistance, stage["c1"], stage["r2"], stage["c2"], stage["cc"], stage["cload"])
        print(f"gm5R1 = {4 * scale:.0f}: alpha {a:.3g} s, largest real part {largest:.3g} rad/s, "
              f"DC gain {numerator[0]:.4g}")
        assert pcf.meets_bound(stage["c2"], stage["cload"], stage["cc"], stage["gm5"], resistance) is inside
        assert (a > 0) is inside
        assert bool(largest < 0) is inside
        assert numerator[0] > 0


@pytest.mark.parametrize("step", [-1e-3, 1e-3])
def test_r1_sign_flips_at_the_conductance_sum(step):
    values, load = values_of("first_sizing_5p")
    total = values.gds1 + values.gds3a + values.gds3b + values.gm3a
    flipped = values_of("first_sizing_5p", gm3b=total * (1 + step))[0]
    print(f"gm3b at {1 + step} of the sum: R1 = {flipped.r1:.4g} Ohm, DC gain {flipped.dc_gain:.4g}")
    assert math.copysign(1, flipped.r1) == -math.copysign(1, step)
    assert math.copysign(1, flipped.dc_gain) == -math.copysign(1, step)
    if step > 0:
        assert not pcf.is_stable(flipped, load)


@pytest.mark.parametrize("step", [-1e-3, 1e-3])
def test_r2_sign_flips_at_the_conductance_sum(step):
    values, _ = values_of("first_sizing_5p")
    total = 1 / pcf.cascode_resistance(values.gds5, values.gm7, values.gmb7, values.gds7)
    total += values.gds9a + values.gds9b + values.gm9a
    flipped = values_of("first_sizing_5p", gm9b=total * (1 + step))[0]
    print(f"gm9b at {1 + step} of the sum: R2 = {flipped.r2:.4g} Ohm")
    assert math.copysign(1, flipped.r2) == -math.copysign(1, step)


def test_r1_at_the_conductance_sum_is_an_error():
    with pytest.raises(pcf.PcfError, match="R1 is infinite"):
        pcf.r1(1e-6, 2e-6, 3e-6, 100e-6, 106e-6)


# Unity-gain crossings and the margin

def test_crossings_of_a_resonant_gain():
    # 10/((1 + s)(1 + s/3000 + s^2/1e4)) falls through unity near 10 rad/s, then
    # its resonance at 100 rad/s lifts it above unity again.
    numerator = np.array([10.0])
    denominator = np.polynomial.polynomial.polymul([1, 1], [1, 1 / 3000, 1e-4])
    crossings = pcf.unity_crossings(numerator, denominator)
    print(f"crossings: {[(round(omega, 3), bool(down)) for omega, down in crossings]}")
    assert [bool(down) for _, down in crossings] == [True, False, True]
    for omega, _ in crossings:
        assert abs(np.polynomial.polynomial.polyval(1j * omega, numerator)
                   / np.polynomial.polynomial.polyval(1j * omega, denominator)) == pytest.approx(1, rel=1e-9)
    gbw, margin = pcf.loop_figures(numerator, denominator)
    assert gbw == pytest.approx(crossings[0][0] / 2 / math.pi)
    assert margin < 0


@pytest.mark.parametrize("phases, expected", [((-100.0, -170.0), 10.0), ((-170.0, -100.0), 10.0)])
def test_margin_is_the_least_over_crossings(monkeypatch, phases, expected):
    crossings = [(1.0, True), (2.0, True)]
    monkeypatch.setattr(pcf, "unity_crossings", lambda numerator, denominator: crossings)
    monkeypatch.setattr(pcf, "phase", lambda numerator, denominator, omega: phases[int(omega) - 1])
    gbw, margin = pcf.loop_figures(np.array([10.0]), np.array([1.0, 1.0]))
    print(f"phases {phases}: margin {margin}")
    assert margin == expected
    assert gbw == pytest.approx(1 / 2 / math.pi)


def test_inverted_gain_margin_counts_from_zero():
    numerator, denominator = np.array([-100.0]), np.array([1.0, 1.0])
    gbw, margin = pcf.loop_figures(numerator, denominator)
    print(f"inverted single pole: GBW {gbw:.4f} Hz, margin {margin:.2f} deg")
    assert margin == pytest.approx(-math.degrees(math.atan(math.sqrt(100**2 - 1))), rel=1e-9)


def test_zero_gain_is_an_error():
    values, load = values_of("first_sizing_5p", gm1=0.0)
    with pytest.raises(pcf.PcfError, match="no finite, nonzero DC gain"):
        pcf.gbw(values, load)


def test_gain_below_unity_is_an_error():
    with pytest.raises(pcf.PcfError, match="never falls through unity"):
        pcf.loop_figures(np.array([0.5]), np.array([1.0, 1.0]))


# Missing and garbled inputs

def test_missing_value_is_named():
    values = dict(VALUES["first_sizing_5p"])
    values.pop("about")
    values.pop("cload")
    values.pop("gm5")
    with pytest.raises(pcf.PcfError, match="gm5 is missing"):
        pcf.SmallSignal(**values)


@pytest.mark.parametrize("field, value, message", [
    ("gm1", float("nan"), "gm1 is not finite"),
    ("c3", float("inf"), "c3 is not finite"),
    ("r2", None, None),
    ("cc", "1p", "cc is not a number"),
    ("gds1", True, "gds1 is not a number"),
    ("c2", -1e-15, "c2 is negative"),
])
def test_garbled_value_is_named(field, value, message):
    values = dict(VALUES["first_sizing_5p"])
    values.pop("about")
    values.pop("cload")
    if message is None:
        with pytest.raises(pcf.PcfError, match="unknown small-signal values: r2"):
            pcf.SmallSignal.from_mapping(values | {field: value})
        return
    with pytest.raises(pcf.PcfError, match=message):
        pcf.SmallSignal(**(values | {field: value}))


def test_function_arguments_are_checked():
    with pytest.raises(pcf.PcfError, match="alpha: missing a required argument: 'cload'"):
        pcf.alpha(1e-4, 1e4, 1e-13, 1e6, 1e-12, 1e-12)
    with pytest.raises(pcf.PcfError, match="r1 is not finite"):
        pcf.p1(1e-4, float("nan"), 1e6, 1e-12, 1e-12, 5e-12)
    with pytest.raises(pcf.PcfError, match="cload is negative"):
        pcf.beta(1e4, 1e-13, 1e6, 1e-12, 1e-12, -5e-12)
    with pytest.raises(pcf.PcfError, match="cascode_pole must be above zero"):
        pcf.polynomials(1e-3, 1e4, 1e-13, 1e-4, 1e6, 1e-12, 1e-12, 5e-12, cascode_pole=0.0)
    with pytest.raises(pcf.PcfError, match="cascode_pole is not finite"):
        pcf.polynomials(1e-3, 1e4, 1e-13, 1e-4, 1e6, 1e-12, 1e-12, 5e-12, cascode_pole=-math.inf)
