# Hand figures of pcf_ota against its benches on the schematic at tt

import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from boxsizer import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "pcf_ota"
NETLIST = ROOT / "build" / "pcf_ota" / "pcf_ota.spice"
SIZING = ROOT / "designs" / "pcf_ota" / "sizing.toml"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
CLOAD = 5e-12
SAMPLES = 30

DEVICES = {
    "m1": "xm1.nsg13_hv_pmos", "m3a": "xm3a.nsg13_hv_nmos", "m3b": "xm3b.nsg13_hv_nmos",
    "m5": "xm5.nsg13_hv_pmos", "m7": "xm7.nsg13_hv_pmos", "m9a": "xm9a.nsg13_hv_nmos",
    "m9b": "xm9b.nsg13_hv_nmos", "m10b": "xm10b.nsg13_hv_nmos", "mt1": "xmt1.nsg13_hv_pmos",
    "mt2": "xmt2.nsg13_hv_pmos",
}
QUANTITIES = ["gm", "gds", "gmb", "ids", "sid", "sfl", "cgg", "cjd"]

OP_DECK = """* pcf_ota operating point for hand figures
XDUT vdd 0 inp inn outp outn ibias pcf_ota
VDD vdd 0 3.3
IBIAS ibias 0 10u
VCM cm 0 1.0
ESERVOP inp cm servo 0 0.5
ESERVON inn cm servo 0 -0.5
GSERVO servo 0 outp outn 50m
RSERVO servo 0 1e3
.control
op
let offset_mv = 1e3*(v(inn)-v(inp))
print offset_mv
{prints}
.endc
.end
"""


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be found")
    return Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")


def model_lines(mismatch=False, seed=None):
    models = kit_models()
    suffix = "_mismatch" if mismatch else ""
    lines = [f".lib {models / 'cornerMOShv.lib'} mos_tt{suffix}", f".lib {models / 'cornerCAP.lib'} cap_typ"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing, so run 'make netlist' first")
    return NETLIST


def run_op(models):
    prints = []
    for device, instance in DEVICES.items():
        for quantity in QUANTITIES:
            prints += [f"let {quantity}_{device} = @n.xdut.{instance}[{quantity}]", f"print {quantity}_{device}"]
    deck = ROOT / "build" / "pcf_ota" / "hand_op.sp"
    text = "\n".join(["* pcf_ota operating point", *models, f'.include "{netlist()}"',
                      *OP_DECK.format(prints="\n".join(prints)).splitlines()[1:]])
    names = ["offset_mv"] + [f"{q}_{d}" for d in DEVICES for q in QUANTITIES]
    return ngspice.run(text, names, deck.name)


def run_bench(bench, figures):
    deck = BENCHES / f"{bench}.sp"
    text = ngspice.render_bench(deck, netlist(), model_lines(), vdd=3.3, vicm=1.0, cload="5p")
    return ngspice.run(text, figures, deck.relative_to(ROOT), timeout=300)


@pytest.fixture(scope="module")
def point():
    print("running the operating point of the schematic at tt")
    values = run_op(model_lines())
    return {name: abs(value) for name, value in values.items()}


def first_stage_resistance(point):
    """R1 by (1)."""
    return 1 / (point["gds_m1"] + point["gds_m3a"] + point["gds_m3b"] + point["gm_m3a"] - point["gm_m3b"])


def second_stage_resistance(point):
    """R2 by (2)."""
    cascode = 1 / point["gds_m5"] * (1 + (point["gm_m7"] + point["gmb_m7"]) / point["gds_m7"]) + 1 / point["gds_m7"]
    return 1 / (1 / cascode + point["gds_m9a"] + point["gds_m9b"] + point["gm_m9a"] - point["gm_m9b"])


def differential_gain(point):
    return point["gm_m1"] * first_stage_resistance(point) * point["gm_m5"] * second_stage_resistance(point)


def decibels(value):
    return 20 * math.log10(value)


def flicker_exponent(model):
    """efo of a model in the kit's parameter library of the hv devices."""
    text = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moshv_parm.lib").read_text()
    block = text[text.index(f".model {model} "):]
    return float(re.search(r"\befo\s*=\s*([0-9.eE+-]+)", block)[1])


def test_noise_against_pair_and_loads(point):
    frequency = 1e6

    # Take gamma of each device from the kit's own drain noise, 4kT gamma gm
    gamma = {device: point[f"sid_{device}"] / (4 * BOLTZMANN * KELVIN * point[f"gm_{device}"]) for device in ("m1", "m3a", "m3b")}
    thermal = 2 * sum(4 * BOLTZMANN * KELVIN * gamma[d] * point[f"gm_{d}"] for d in gamma) / point["gm_m1"] ** 2

    # PSP gives the flicker density at 1 Hz, falling as 1/f^efo with the exponent of each model
    exponent = {"m1": flicker_exponent("sg13g2_hv_pmos_psp"), "m3a": flicker_exponent("sg13g2_hv_nmos_psp"),
                "m3b": flicker_exponent("sg13g2_hv_nmos_psp")}
    flicker = 2 * sum(point[f"sfl_{d}"] / frequency ** exponent[d] for d in gamma) / point["gm_m1"] ** 2
    hand = 1e9 * math.sqrt(thermal + flicker)
    bench = run_bench("noise", ["vn_1meg_nv"])["vn_1meg_nv"]
    print(f"gamma M1 {gamma['m1']:.3f}, M3a {gamma['m3a']:.3f}, M3b {gamma['m3b']:.3f}; "
          f"thermal alone {1e9 * math.sqrt(thermal):.3f} nV/rtHz, with flicker at 1 MHz {hand:.3f}; bench {bench:.3f}")
    assert bench == pytest.approx(hand, rel=0.2)


def test_slew_against_second_stage_current(point):
    sizing = tomllib.loads(SIZING.read_text())["capacitor"]

    # Load each output with CL, C2, Cc and the feedback capacitor in series with the input
    compensation = 1.5e-15 * sizing["w_um"] * sizing["l_um"] + 40e-18 * 2 * (sizing["w_um"] + sizing["l_um"])
    output = point["cgg_m9a"] + point["cgg_m10b"] + point["cjd_m9a"] + point["cjd_m9b"] + point["cjd_m7"]
    feedback = 1e-12 * (1e-12 + point["cgg_m1"]) / (2e-12 + point["cgg_m1"])
    capacitance = CLOAD + output + compensation + feedback
    hand = 1e-6 * point["ids_mt2"] / capacitance
    bench = run_bench("tran", ["slew_vus"])["slew_vus"]
    print(f"tail current {1e6 * point['ids_mt2']:.1f} uA into {1e12 * capacitance:.3f} pF "
          f"(C2 {1e12 * output:.3f}, Cc {1e12 * compensation:.3f}, feedback {1e12 * feedback:.3f}): "
          f"{hand:.2f} V/us; bench {bench:.2f} V/us")
    assert bench == pytest.approx(hand, rel=0.2)


def test_cmrr_against_equation_5(point):
    # The cross-coupled load conducts like a diode for common mode, so gm3a + gm3b and gm9a + gm9b stand for 2 gm3a and 2 gm9a
    tail1 = 1 / point["gds_mt1"]
    tail2 = 1 / point["gds_mt2"]
    first = (point["gm_m1"] / (point["gm_m3a"] + point["gm_m3b"])) / (
        1 + 2 * tail1 * point["gds_m1"] + 2 * tail1 * (point["gm_m1"] + point["gmb_m1"]))
    second = (point["gm_m5"] / (point["gm_m9a"] + point["gm_m9b"])) / (
        1 + 2 * tail2 * point["gds_m5"] + 2 * tail2 * (point["gm_m5"] + point["gmb_m5"]))
    hand = decibels(differential_gain(point)) - decibels(first * second)
    bench = run_bench("cmrr", ["cmrr_db"])["cmrr_db"]
    print(f"Ad {decibels(differential_gain(point)):.2f} dB, Acm {decibels(first * second):.2f} dB: "
          f"CMRR {hand:.2f} dB; bench {bench:.2f} dB")
    assert bench == pytest.approx(hand, abs=3.0)


def test_psrr_against_equation_7(point):
    # The bias follows VDD, so only the output resistance of Mt2 carries the supply into the
    # outputs, less what M5 takes back through its body
    current = point["gds_mt2"] * (1 - point["gmb_m5"] / point["gm_m5"])
    load = point["gm_m9a"] + point["gm_m9b"] + point["gds_m9a"] + point["gds_m9b"]
    supply = current / (2 * load)
    hand = decibels(differential_gain(point)) - decibels(supply)
    bench = run_bench("psrr", ["psrr_dc_db"])["psrr_dc_db"]
    print(f"Ad {decibels(differential_gain(point)):.2f} dB, VDD to OUTP {decibels(supply):.2f} dB: "
          f"PSRR+ {hand:.2f} dB; bench {bench:.2f} dB")
    assert bench == pytest.approx(hand, abs=3.0)


def kit_mismatch():
    text = (kit_models() / "sg13g2_moshv_mismatch.lib").read_text()
    return {name: float(value) for name, value in re.findall(r"\.param\s+(sg13g2_hv_\w+_mm)\s*=\s*(\S+)", text)}


def pelgrom_sigma(point):
    """Input-referred offset sigma in mV from the kit's delvto and factuo over the root of W L."""
    kit = kit_mismatch()
    groups = tomllib.loads(SIZING.read_text())["group"]

    def pair(group, device, scale):
        area = groups[group]["w_um"] * groups[group]["l_um"]
        model = "pmos" if "pmos" in groups[group]["model"] else "nmos"
        threshold = kit[f"sg13g2_hv_{model}_delvto_mm"] / math.sqrt(area)
        factor = kit[f"sg13g2_hv_{model}_factuo_mm"] / math.sqrt(area)

        # A pair adds two devices in quadrature, the current factor through I/gm
        return 2 * (scale * threshold) ** 2 + 2 * (scale * factor * point[f"ids_{device}"] / point[f"gm_{device}"]) ** 2

    gain1 = point["gm_m1"] * first_stage_resistance(point)
    terms = {
        "M1/M2": pair("pair", "m1", 1),
        "M3a/M4a": pair("load1a", "m3a", point["gm_m3a"] / point["gm_m1"]),
        "M3b/M4b": pair("load1b", "m3b", point["gm_m3b"] / point["gm_m1"]),
        "M5/M6": pair("driver", "m5", 1 / gain1),
        "M9a/M10a": pair("load2a", "m9a", point["gm_m9a"] / point["gm_m5"] / gain1),
        "M9b/M10b": pair("load2b", "m9b", point["gm_m9b"] / point["gm_m5"] / gain1),
    }
    for name, variance in terms.items():
        print(f"  {name}: {1e3 * math.sqrt(variance):.3f} mV")
    return 1e3 * math.sqrt(sum(terms.values()))


def test_offset_sigma_against_pelgrom(point):
    print("Pelgrom terms of the input-referred offset:")
    hand = pelgrom_sigma(point)
    # Zero the kit's 3 nm length and width mismatch, because it is drawn once for each
    # instance and the schematic has one instance where the layout has one for each finger
    print(f"running {SAMPLES} mismatch samples of the operating point, without length and width mismatch")
    area_only = [".param " + " ".join(f"sg13g2_hv_{model}_{edge}_mm=0" for model in ("nmos", "pmos") for edge in ("dl", "dw"))]
    offsets = [run_op(model_lines(mismatch=True, seed=seed) + area_only)["offset_mv"] for seed in range(1, SAMPLES + 1)]
    sigma = float(np.std(offsets, ddof=1))
    print(f"Pelgrom {hand:.3f} mV; {SAMPLES} samples {sigma:.3f} mV (mean {np.mean(offsets):.3f} mV)")

    # The sigma of 30 samples scatters by about 13 %, so 35 % still tells a factor of 2
    assert sigma == pytest.approx(hand, rel=0.35)
