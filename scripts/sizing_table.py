# Predicted against simulated figures of the sizing
#
# Prints the markdown table of doc/pcf_ota_sizing.md: each row of the sizing's predictions at
# every corner, beside the schematic simulation of `signoff sim --schematic` and the extracted
# figures of the last `signoff run` (build/signoff/pcf_ota/spec/values.csv). Run it from the
# project's root after `make netlist`:
#     python3 scripts/sizing_table.py > build/sizing_table.md

import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

SIZING = Path("designs/pcf_ota/sizing.toml")
VALUES = Path("build/signoff/pcf_ota/spec/values.csv")
LOADS = ("5p", "10p", "20p", "30p", "50p")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


def simulate(bench, corner):
    """Every figure that one bench prints on the schematic at one corner, by load."""
    done = subprocess.run(["signoff", "sim", "signoff/pcf_ota.toml", bench, "--corner", corner, "--schematic"],
                          capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        match = re.match(rf"{bench} {corner}(?: cload=(\w+))?: (.*)", line)
        if match:
            found[match[1]] = {name: float(value) for name, value in FIGURE.findall(match[2])}
    if not found:
        sys.exit(f"sizing_table: signoff sim {bench} at {corner} printed no figures:\n{done.stdout}{done.stderr}")
    return found


def extracted():
    """Figures of the last signoff run by row and corner and load, where the file exists."""
    found = {}
    if VALUES.is_file():
        with VALUES.open() as stream:
            for entry in csv.DictReader(stream):
                where = entry["where"].split()
                load = next((w.split("=")[1] for w in where[1:] if w.startswith("cload=")), None)
                found[(entry["row"], where[0], load)] = float(entry["value"])
    return found


def cell(value, digits):
    return "n/a" if value is None else f"{value:.{digits}f}"


def main():
    predicted = tomllib.loads(SIZING.read_text())["predicted"]
    layout = extracted()
    print("| corner | figure | predicted | schematic | extracted |")
    print("|---|---|---|---|---|")
    for corner, figures in predicted.items():
        if not isinstance(figures, dict):
            continue
        ac = simulate("ac", corner)
        op = simulate("op", corner)
        print(f"| {corner} | DC gain (dB) | {figures['dc_gain_db']:.2f} | {ac['5p']['gain_db']:.2f} | "
              f"{cell(layout.get(('dc_gain', corner, '5p')), 2)} |", flush=True)
        print(f"| {corner} | GBW at 5 pF (MHz) | {figures['gbw_mhz']:.2f} | {ac['5p']['gbw_mhz']:.2f} | "
              f"{cell(layout.get(('gbw', corner, '5p')), 2)} |")
        for load in LOADS:
            print(f"| {corner} | PM at {load[:-1]} pF (deg) | {figures[f'phase_margin_deg_{load}']:.2f} | "
                  f"{ac[load]['pm_deg']:.2f} | {cell(layout.get(('phase_margin', corner, load)), 2)} |")
        print(f"| {corner} | supply current (uA) | {figures['supply_current_ua']:.1f} | {op[None]['idd_ua']:.1f} | "
              f"{cell(layout.get(('supply_current', corner, None)), 1)} |")


if __name__ == "__main__":
    main()
