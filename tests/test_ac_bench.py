# ac and op benches on the macromodel

import re
from pathlib import Path

import numpy as np
import pytest

from boxsizer import ngspice

ROOT = Path(__file__).resolve().parents[1]
AC_BENCH = ROOT / "benches" / "pcf_ota" / "ac.sp"
OP_BENCH = ROOT / "benches" / "pcf_ota" / "op.sp"
MACROMODEL = ROOT / "tests" / "cases" / "macromodel"
NETLISTS = {1: MACROMODEL / "pcf_ota.sp", -1: MACROMODEL / "pcf_ota_inverted.sp"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is no SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def macromodel_values():
    values = {}
    for line in (MACROMODEL / "core.sp").read_text().splitlines():
        if line.lower().startswith(".param "):
            for word in line.split()[1:]:
                name, value = word.split("=")
                values[name] = spice_number(value)
    return values


def expected(polarity, cload):
    """A0 in dB, the unity-gain frequency in MHz and the margin, from the macromodel's own values."""
    values = macromodel_values()
    a0 = polarity * 2 * values["gm1"] * values["r1"] * values["gm2"] * values["r2"]
    zero = 1 / (values["rz"] * values["c1"])
    p1 = 1 / ((values["r1"] + values["rz"]) * values["c1"])
    p2 = 1 / (values["r2"] * (values["c2"] + cload))

    # Solve |A(jw)| = 1 as a quadratic in w squared
    roots = np.roots([1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2 - a0**2 / zero**2, 1 - a0**2])
    unity = np.sqrt(max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0))

    # Unwrap the phase from 10 Hz, where the bench reads the low-frequency gain
    omega = np.logspace(np.log10(2 * np.pi * 10), np.log10(unity), 4000)
    s = 1j * omega
    gain = a0 * (1 + s / zero) / ((1 + s / p1) * (1 + s / p2))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    assert abs(abs(gain[-1]) - 1) < 1e-9

    # Count an inverted stage's margin from zero, as it starts from positive feedback
    start = 180 if a0 > 0 else 0
    return np.sign(a0) * 20 * np.log10(abs(a0)), unity / (2 * np.pi) / 1e6, start - (phase[0] - phase[-1])


def run_ac(polarity, cload):
    text = ngspice.render_bench(AC_BENCH, NETLISTS[polarity], vdd=3.3, vicm=1.0, cload=cload)
    return ngspice.run(text, ["gain_db", "gbw_mhz", "pm_deg", "offset_mv"], AC_BENCH.relative_to(ROOT))


@pytest.mark.parametrize("polarity, cload", [(1, "5p"), (-1, "5p"), (1, "50p")])
def test_ac_bench_reads_macromodel(polarity, cload):
    gain_db, gbw_mhz, pm_deg = expected(polarity, spice_number(cload))
    figures = run_ac(polarity, cload)
    print(f"polarity {polarity:+d} at {cload}: gain {figures['gain_db']:.3f} dB (expected {gain_db:.3f}), "
          f"GBW {figures['gbw_mhz']:.3f} MHz ({gbw_mhz:.3f}), margin {figures['pm_deg']:.2f} deg ({pm_deg:.2f})")
    assert np.sign(figures["gain_db"]) == polarity
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.1)
    assert figures["gbw_mhz"] == pytest.approx(gbw_mhz, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(pm_deg, abs=1.0)
    if polarity < 0:
        assert figures["pm_deg"] < 0

    # Check that the servo found the built-in offset
    assert figures["offset_mv"] == pytest.approx(1e3 * macromodel_values()["vos"], abs=1e-4)


def test_expected_figures_are_realistic():
    gain_db, gbw_mhz, pm_deg = expected(1, 5e-12)
    print(f"macromodel at 5 pF: {gain_db:.2f} dB, {gbw_mhz:.2f} MHz, {pm_deg:.1f} deg")
    assert 73 < gain_db < 77 and 25 < gbw_mhz < 35 and 55 < pm_deg < 65


def test_failed_measure_is_loud(tmp_path):
    print("running the ac bench on a macromodel that never reaches unity gain")
    weak = tmp_path / "weak.sp"
    weak.write_text(f"* weak pcf_ota\n.include \"{MACROMODEL / 'core.sp'}\"\n"
                    ".subckt pcf_ota VDD VSS INP INN OUTP OUTN IBIAS\n"
                    "Xcore VDD VSS INP INN OUTP OUTN IBIAS pcf_ota_core polarity=1e-5\n.ends\n")
    text = ngspice.render_bench(AC_BENCH, weak, vdd=3.3, vicm=1.0, cload="5p")
    with pytest.raises(ngspice.NgspiceError, match=r"ac\.sp: ngspice reported .*unity_hz"):
        ngspice.run(text, ["gain_db", "gbw_mhz", "pm_deg"], AC_BENCH.relative_to(ROOT))


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_op_bench_counts_reference(vdd):
    values = macromodel_values()
    text = ngspice.render_bench(OP_BENCH, NETLISTS[1], vdd=vdd, vicm=1.0)
    idd_ua = ngspice.run(text, ["idd_ua"], OP_BENCH.relative_to(ROOT))["idd_ua"]
    expected_ua = 1e6 * values["iq"] * vdd / values["vref"] + 10
    print(f"op bench at {vdd} V: {idd_ua:.3f} uA (expected {expected_ua:.3f})")
    assert idd_ua == pytest.approx(expected_ua, abs=0.01)


def test_negative_first_stage_reads_negative():
    print("running the ac bench on the inverted macromodel")
    figures = run_ac(-1, "5p")
    print(f"inverted: gain {figures['gain_db']:.3f} dB, margin {figures['pm_deg']:.2f} deg")
    assert figures["gain_db"] < -70
    assert figures["pm_deg"] < 0
