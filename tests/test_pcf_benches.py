# cmrr, psrr, noise, tran and mc benches on the PCF loop macromodel

import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from boxsizer import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "pcf_ota"
MACROMODEL = ROOT / "tests" / "cases" / "macromodel"
CORE = MACROMODEL / "pcf_loop.sp"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
CLOAD = 5e-12


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is no SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def assignments(text):
    return {name.lower(): spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", text)}


def case_values(case):
    """The parameters of a macromodel case, the core's defaults overridden by the case's own."""
    lines = CORE.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    header = [lines[start]] + [line[1:] for line in lines[start + 1:] if line.startswith("+")][:3]
    values = assignments(" ".join(header))
    wrapper = (MACROMODEL / f"pcf_loop_{case}.sp").read_text()
    core_line = next(line for line in wrapper.splitlines() if line.startswith("Xcore"))
    values.update(assignments(core_line))
    return values


def write_case(folder, name, parameters):
    path = Path(folder, f"pcf_loop_{name}.sp")
    path.write_text(f"* pcf_ota macromodel, {name}\n.include \"{CORE}\"\n"
                    ".subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS\n"
                    f"Xcore VDD VSS INP INN OUTP OUTN IBIAS pcf_loop_core {parameters}\n.ends\n")
    return path


def run_bench(bench, netlist, figures):
    deck = BENCHES / f"{bench}.sp"
    text = ngspice.render_bench(deck, netlist, vdd=3.3, vicm=1.0)
    return ngspice.run(text, figures, deck.relative_to(ROOT))


def run_case(bench, case, figures):
    return run_bench(bench, MACROMODEL / f"pcf_loop_{case}.sp", figures)


class Loop:
    """Small-signal nodal solution of the macromodel at N1, N2, OUTP and OUTN, with CL on each output."""

    def __init__(self, values):
        self.values = values

    def solve(self, frequency, inp=0.0, inn=0.0, vdd=0.0, injected=None):
        v = self.values
        s = 2j * np.pi * frequency
        common = (inp + inn) / 2
        supply = v["vocm"] / (v["r2"] * v["vref"])
        first = 1 / v["r1"] + s * (v["c1"] + v["ccm"] + v["cc"]) - v["gx"] / 2
        second = 1 / v["r2"] + s * (v["c2"] + CLOAD + v["cc"])
        matrix = np.array([
            [first, v["gx"] / 2, 0, -s * v["cc"]],
            [v["gx"] / 2, first, -s * v["cc"], 0],
            [v["gm5"], -s * v["cc"], second, 0],
            [-s * v["cc"], v["gm5"], 0, second],
        ])

        # Currents driven into each node by the sources
        drive = np.array([
            -v["gm1"] / 2 * (inp - inn) - v["gm1"] / 2 * v["vos"] / v["vref"] * vdd - v["gcm"] * common + s * v["ccm"] * common,
            v["gm1"] / 2 * (inp - inn) + v["gm1"] / 2 * v["vos"] / v["vref"] * vdd - v["gcm"] * common + s * v["ccm"] * common,
            supply * vdd,
            supply * vdd,
        ], dtype=complex)
        if injected is not None:
            drive = drive + injected
        return np.linalg.solve(matrix, drive)

    def gain(self, frequency):
        nodes = self.solve(frequency, inp=0.5, inn=-0.5)
        return nodes[2] - nodes[3]

    def common_gain(self, frequency):
        nodes = self.solve(frequency, inp=1.0, inn=1.0)
        return (nodes[2] + nodes[3]) / 2

    def supply_gain(self, frequency):
        return self.solve(frequency, vdd=1.0)[2]

    def unity(self):
        return np.exp(brentq(lambda x: abs(self.gain(np.exp(x))) - 1, np.log(1e3), np.log(1e10)))

    def input_noise(self, frequency):
        """Input-referred density from the thermal noise of R1 and R2 on both sides."""
        power = 0.0
        for node, resistance in enumerate([self.values["r1"]] * 2 + [self.values["r2"]] * 2):
            unit = np.zeros(4, dtype=complex)
            unit[node] = 1.0
            nodes = self.solve(frequency, injected=unit)
            power += 4 * BOLTZMANN * KELVIN / resistance * abs(nodes[2] - nodes[3]) ** 2
        return np.sqrt(power) / abs(self.gain(frequency))


def test_loop_solution_matches_dc_gain():
    values = case_values("sound")
    expected = values["gm1"] * values["r1"] * values["gm5"] * values["r2"]
    print(f"nodal DC gain {abs(Loop(values).gain(1e-3)):.1f}, gm1 R1 gm5 R2 = {expected:.1f}")
    assert Loop(values).gain(1e-3).real == pytest.approx(expected, rel=1e-6)


# Rejection

def test_cmrr_reads_macromodel():
    loop = Loop(case_values("rejection"))
    unity = loop.unity()
    expected_dc = 20 * np.log10(abs(loop.gain(10) / loop.common_gain(10)))
    expected_gbw = 20 * np.log10(abs(loop.gain(unity) / loop.common_gain(unity)))
    figures = run_case("cmrr", "rejection", ["cmrr_db", "cmrr_gbw_db"])
    print(f"cmrr {figures['cmrr_db']:.2f} dB (expected {expected_dc:.2f}), "
          f"at GBW {figures['cmrr_gbw_db']:.2f} dB (expected {expected_gbw:.2f} at {unity / 1e6:.2f} MHz)")
    assert figures["cmrr_db"] == pytest.approx(expected_dc, abs=0.2)
    assert figures["cmrr_gbw_db"] == pytest.approx(expected_gbw, abs=0.2)
    assert figures["cmrr_gbw_db"] < figures["cmrr_db"] - 20


def test_psrr_reads_macromodel():
    loop = Loop(case_values("rejection"))
    unity = loop.unity()
    expected_dc = 20 * np.log10(abs(loop.gain(10) / loop.supply_gain(10)))
    expected_gbw = 20 * np.log10(abs(loop.gain(unity) / loop.supply_gain(unity)))
    figures = run_case("psrr", "rejection", ["psrr_dc_db", "psrr_gbw_db"])
    print(f"psrr {figures['psrr_dc_db']:.2f} dB (expected {expected_dc:.2f}), "
          f"at GBW {figures['psrr_gbw_db']:.2f} dB (expected {expected_gbw:.2f})")
    assert figures["psrr_dc_db"] == pytest.approx(expected_dc, abs=0.2)
    assert figures["psrr_gbw_db"] == pytest.approx(expected_gbw, abs=0.2)


@pytest.mark.parametrize("bench, figures", [("cmrr", ["cmrr_db", "cmrr_gbw_db"]), ("psrr", ["psrr_dc_db", "psrr_gbw_db"])])
def test_rejection_without_unity_gain_fails(bench, figures):
    print(f"running the {bench} bench on a macromodel that never reaches unity gain")
    with pytest.raises(ngspice.NgspiceError, match=rf"{bench}\.sp: ngspice reported .*unity_hz"):
        run_case(bench, "weak", figures)


# Noise

@pytest.mark.parametrize("case", ["fast", "sound"])
def test_noise_reads_macromodel(case):
    loop = Loop(case_values(case))
    figures = run_case("noise", case, ["vn_10k_nv", "vn_1meg_nv"])
    for name, frequency in [("vn_10k_nv", 1e4), ("vn_1meg_nv", 1e6)]:
        expected = 1e9 * loop.input_noise(frequency)
        print(f"{case}: {name} {figures[name]:.4f} nV/rtHz (expected {expected:.4f})")
        assert figures[name] == pytest.approx(expected, rel=0.02)


def test_noise_scales_with_first_stage(tmp_path):
    print("running the noise bench with R1 four times larger and gm1 halved")
    values = case_values("fast")
    netlist = write_case(tmp_path, "quarter", f"r1={4 * values['r1']:g} gm1={values['gm1'] / 2:g} cc=0")
    base = run_case("noise", "fast", ["vn_1meg_nv"])["vn_1meg_nv"]
    scaled = run_bench("noise", netlist, ["vn_1meg_nv"])["vn_1meg_nv"]
    print(f"fast {base:.4f} nV/rtHz, scaled {scaled:.4f} nV/rtHz")

    # 8kT/(R1 gm1^2) is unchanged, so the density must stay within the R2 share
    assert scaled == pytest.approx(base, rel=0.02)


# Step response

TRAN = ["settle_ns", "slew_vus", "settle_up_ns", "settle_down_ns", "slew_up_vus", "slew_down_vus"]


@pytest.mark.parametrize("case, slow_edge", [("slow_rise", "up"), ("slow_fall", "down")])
def test_tran_reports_slower_edge(case, slow_edge):
    values = case_values(case)
    fast_edge = "down" if slow_edge == "up" else "up"

    # Each output carries CL, C2 and 1 pF of feedback in series with 1 pF of input
    capacitance = CLOAD + values["c2"] + 0.5e-12
    expected = {edge: 1e-6 * values[edge] / capacitance for edge in ("up", "down")}
    figures = run_case("tran", case, TRAN)
    print(f"{case}: slew up {figures['slew_up_vus']:.3f} V/us (expected {expected['up']:.3f}), "
          f"down {figures['slew_down_vus']:.3f} ({expected['down']:.3f}), reported {figures['slew_vus']:.3f}; "
          f"settling up {figures['settle_up_ns']:.1f} ns, down {figures['settle_down_ns']:.1f}, reported {figures['settle_ns']:.1f}")
    assert figures[f"slew_{slow_edge}_vus"] == pytest.approx(expected[slow_edge], rel=0.05)
    assert figures[f"slew_{fast_edge}_vus"] == pytest.approx(expected[fast_edge], rel=0.1)
    assert figures["slew_vus"] == figures[f"slew_{slow_edge}_vus"]
    assert figures["settle_ns"] == figures[f"settle_{slow_edge}_ns"]
    assert figures[f"settle_{slow_edge}_ns"] > 1.2 * figures[f"settle_{fast_edge}_ns"]


def test_tran_settles_as_closed_loop():
    figures = run_case("tran", "fast", TRAN)
    print(f"fast: settling {figures['settle_ns']:.1f} ns, slew {figures['slew_vus']:.3f} V/us")
    assert 20 < figures["settle_ns"] < 400
    assert figures["settle_up_ns"] == pytest.approx(figures["settle_down_ns"], rel=0.05)


@pytest.mark.parametrize("r2, fails", [("40k", True), ("67k", False)])
def test_tran_gain_error_at_limit(tmp_path, r2, fails):
    # A DC gain of 30 misses each step by 6 % and a gain of 50 by 4 %, against 5 % for each of two steps
    values = case_values("fast")
    gain = values["gm1"] * values["r1"] * values["gm5"] * spice_number(r2)
    print(f"R2 {r2}: DC gain {gain:.1f}, closed-loop error {100 / (1 + gain / 2):.2f} % a step")
    netlist = write_case(tmp_path, f"r2_{r2}", f"r1=2k cc=0 r2={r2}")
    if fails:
        with pytest.raises(ngspice.NgspiceError, match=r"tran\.sp: ngspice reported .Error: the output steps"):
            run_bench("tran", netlist, ["settle_ns", "slew_vus"])
    else:
        figures = run_bench("tran", netlist, ["settle_ns", "slew_vus"])
        print(f"R2 {r2}: {figures}")


def test_tran_without_gain_fails():
    print("running the tran bench on a macromodel too weak to follow the step")
    with pytest.raises(ngspice.NgspiceError, match=r"tran\.sp: ngspice reported .Error: the output steps"):
        run_case("tran", "weak", ["settle_ns", "slew_vus"])


# Mismatch sample

MC = ["offset_mv", "gain_db", "latched", "unstable"]


def test_mc_sound_sample():
    values = case_values("sound")
    figures = run_case("mc", "sound", MC)
    expected = 20 * np.log10(values["gm1"] * values["r1"] * values["gm5"] * values["r2"])
    print(f"sound: {figures}, expected gain {expected:.3f} dB")
    assert figures["gain_db"] == pytest.approx(expected, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(1e3 * values["vos"], abs=1e-4)
    assert figures["latched"] == 0
    assert figures["unstable"] == 0


@pytest.mark.parametrize("case", ["bistable", "bistable_narrow", "bistable_wide"])
def test_mc_flags_bistable(case):
    figures = run_case("mc", case, MC)
    print(f"{case}: {figures}")
    assert figures["latched"] == 1
    assert figures["gain_db"] < 0


def test_mc_flags_alpha_below_zero():
    # Bound (24) fails while R1 stays positive, so only the kick can see it
    values = case_values("unstable")
    alpha = values["r2"] * (values["c2"] + CLOAD + values["cc"] * (1 - values["gm5"] * values["r1"])) \
        + (values["cc"] + values["c1"]) * values["r1"]
    figures = run_case("mc", "unstable", MC)
    print(f"unstable: alpha {alpha * 1e6:.3f} us, {figures}")
    assert alpha < 0
    assert figures["unstable"] == 1
    assert figures["latched"] == 0
    assert figures["gain_db"] > 0


@pytest.mark.parametrize("r1, unstable", [("24k", 0), ("26.5k", 1)])
def test_mc_unstable_at_bound(tmp_path, r1, unstable):
    values = case_values("sound")
    gm5_r1 = values["gm5"] * spice_number(r1)
    bound = (values["c2"] + CLOAD) / values["cc"]
    print(f"R1 {r1}: gm5R1 - 1 = {gm5_r1 - 1:.2f} against (C2 + CL)/Cc = {bound:.2f}")
    figures = run_bench("mc", write_case(tmp_path, f"r1_{r1}", f"r1={r1}"), MC)
    print(f"R1 {r1}: {figures}")
    assert figures["unstable"] == unstable


@pytest.mark.parametrize("gx, latched", [("59u", 0), ("66u", 1)])
def test_mc_latched_at_sign_change(tmp_path, gx, latched):
    values = case_values("sound")
    print(f"gx {gx} against 1/R1 = {1e6 / values['r1']:.1f} uS")
    figures = run_bench("mc", write_case(tmp_path, f"gx_{gx}", f"gx={gx}"), MC)
    print(f"gx {gx}: {figures}")
    assert figures["latched"] == latched


def test_mc_without_op_fails(tmp_path):
    print("running the mc bench on a netlist without pcf_ota")
    empty = tmp_path / "empty.sp"
    empty.write_text("* no amplifier\n")
    with pytest.raises(ngspice.NgspiceError, match=r"mc\.sp: "):
        run_bench("mc", empty, MC)
