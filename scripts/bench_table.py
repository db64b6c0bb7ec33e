# Worst value of every row at every corner
#
# Prints the result tables of doc/pcf_ota_benches.md from the spec/values.csv that the last
# `signoff run signoff/pcf_ota.toml` left, with the limits of signoff/pcf_ota.limits.toml:
#     python3 scripts/bench_table.py > build/bench_table.md

import csv
import sys
import tomllib
from pathlib import Path

VALUES = Path("build/signoff/pcf_ota/spec/values.csv")
LIMITS = Path("signoff/pcf_ota.limits.toml")
CONFIG = Path("signoff/pcf_ota.toml")

# Rows with no limit whose worst is their greatest
GREATEST = ("settling", "noise_10k")


def corners():
    names = [c["name"] for c in tomllib.loads(LIMITS.read_text())["corner"]]
    return names + [c["name"] for c in tomllib.loads(CONFIG.read_text()).get("corner", [])]


def read():
    if not VALUES.is_file():
        sys.exit(f"bench_table: {VALUES} does not exist; run signoff first")
    found = {}
    with VALUES.open() as stream:
        for entry in csv.DictReader(stream):
            corner = entry["where"].replace(",", " ").split()[0]
            found.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
    return found


def number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def main():
    rows = {r["name"]: r for r in tomllib.loads(LIMITS.read_text())["spec"]}
    values = read()
    names = corners()
    print("| row | limit | unit | " + " | ".join(names) + " | worst | margin |")
    print("|---|---|---|" + "---|" * len(names) + "---|---|")
    for name, row in rows.items():
        if name not in values or row.get("samples") or name == "area":
            continue
        high = "max" in row or (name in GREATEST and "min" not in row)
        pick = max if high else min
        cells, worst = [], None
        for corner in names:
            found = values[name].get(corner)
            if found is None:
                cells.append("")
                continue
            value = pick(found)
            cells.append(number(value))
            worst = value if worst is None else pick(worst, value)
        limit = row.get("max", row.get("min"))
        text = "none" if limit is None else f"at {'most' if 'max' in row else 'least'} {limit:g}"
        margin = "" if limit is None else number(limit - worst if "max" in row else worst - limit)
        print(f"| {name} | {text} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {number(worst)} | {margin} |")

    # Mismatch rows, by corner
    print()
    print("| corner | mc_latched (samples at 1) | mc_unstable (samples at 1) | mc_gain, least (dB) | offset_sigma (mV) |")
    print("|---|---|---|---|---|")
    for corner in names:
        if corner not in values.get("mc_gain", {}):
            continue
        latched = values["mc_latched"][corner]
        unstable = values["mc_unstable"][corner]
        sigma = values.get("offset_sigma", {}).get(corner)
        print(f"| {corner} | {int(sum(latched))} of {len(latched)} | {int(sum(unstable))} of {len(unstable)} | "
              f"{min(values['mc_gain'][corner]):.2f} | {'' if sigma is None else f'{sigma[0]:.3f}'} |")
    if "area" in values:
        area = next(iter(values["area"].values()))[0]
        print(f"\nThe bounding box of the layout is {area:.0f} um2 against at most {rows['area']['max']:g} um2.")


if __name__ == "__main__":
    main()
