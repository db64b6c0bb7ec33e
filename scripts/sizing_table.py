# Predicted against simulated figures of the sizing
#
# Prints the markdown table of doc/pcf_ota_sizing.md: each row of the sizing's predictions at
# every corner without wiring beside the schematic simulation of `signoff sim --schematic`, and
# with wiring beside the extracted figures of the last `signoff run`
# (build/signoff/pcf_ota/spec/values.csv). Run it from the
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
    data = tomllib.loads(SIZING.read_text())
    predicted, bare = data["predicted"], data["schematic"]
    layout = extracted()
    print("| corner | figure | predicted without wiring | schematic | predicted with wiring | extracted |")
    print("|---|---|---|---|---|---|")
    for corner, figures in predicted.items():
        if not isinstance(figures, dict):
            continue
        ac = simulate("ac", corner)
        op = simulate("op", corner)
        rows = [("DC gain (dB)", "dc_gain_db", ac["5p"]["gain_db"], ("dc_gain", "5p"), 2),
                ("GBW at 5 pF (MHz)", "gbw_mhz", ac["5p"]["gbw_mhz"], ("gbw", "5p"), 2)]
        rows += [(f"PM at {load[:-1]} pF (deg)", f"phase_margin_deg_{load}", ac[load]["pm_deg"], ("phase_margin", load), 2)
                 for load in LOADS]
        rows.append(("supply current (uA)", "supply_current_ua", op[None]["idd_ua"], ("supply_current", None), 1))
        for label, key, simulated, (row, load), digits in rows:
            print(f"| {corner} | {label} | {bare[corner][key]:.{digits}f} | {simulated:.{digits}f} | "
                  f"{figures[key]:.{digits}f} | {cell(layout.get((row, corner, load)), digits)} |", flush=True)


if __name__ == "__main__":
    main()
