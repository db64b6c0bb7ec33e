# Generates run/ beside this file, the committed datasheet run: python3 tests/cases/datasheet/make_run.py

import csv
import json
import math
import shutil
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
RUN = HERE / "run"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"

VALUES = {
    "dc_gain": [(76.2, "tt cload=5p"), (74.8, "ss_hot cload=5p")],
    "gbw": [(31.5, "tt cload=5p"), (24.6, "ss_hot cload=5p")],
    "phase_margin": [(62.0, "tt cload=5p"), (71.5, "tt cload=50p"), (58.4, "ss_hot cload=5p"), (69.0, "ss_hot cload=50p")],
    "supply_current": [(352.0, "tt"), (318.5, "ss_hot")],
    "area": [(10474.0, "the bounding box of pcf_ota")],
    "mc_latched": [(0.0, "tt sample 1"), (0.0, "tt sample 2"), (0.0, "tt sample 3")],
    "gbw_50p": [(8.1, "tt cload=50p"), (6.3, "ss_hot cload=50p")],
}
GAIN_50P = {"tt": 75.9, "ss_hot": 74.5}


def limit_text(row):
    words = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(words) or "no limit"


def worst_of(row, found):
    """The value furthest toward the limit, or the first one of a row without a limit."""
    if "min" in row:
        return min(found)
    if "max" in row:
        return max(found)
    return found[0]


def write_curve(path, unity_hz, gain_db):
    """A single-pole curve, five points a decade from 1 Hz to 1 GHz."""
    a0 = 10 ** (gain_db / 20)
    pole = unity_hz / math.sqrt(a0**2 - 1)
    lines = [" frequency gain_mag_db phase_deg"]
    for step in range(46):
        frequency = 10 ** (step / 5)
        gain = a0 / complex(1, frequency / pole)
        lines.append(f" {frequency:.4e} {20 * math.log10(abs(gain)):.4f} {math.degrees(math.atan2(gain.imag, gain.real)):.4f}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(HERE)}")


def main():
    spec = tomllib.loads((HERE / "pcf_ota.toml").read_text())["spec"]
    shutil.rmtree(RUN, ignore_errors=True)
    (RUN / "spec").mkdir(parents=True)

    # Write the spec table and values.csv
    table = [HEADER, "|---" * 8 + "|"]
    figures, items = {}, []
    with open(RUN / "spec" / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row in spec:
            found = VALUES[row["name"]]
            writer.writerows([row["name"], where, value, row.get("unit", ""), "layout"] for value, where in found)
            numbers = [value for value, _ in found]
            worst = worst_of(row, numbers)
            place = found[numbers.index(worst)][1]
            met = worst >= row.get("min", worst) and worst <= row.get("max", worst)
            status = "measured" if limit_text(row) == "no limit" else "met" if met else "missed"
            status += " (stretch)" * row.get("stretch", False)
            cells = [row["about"], limit_text(row), f"{worst:.5g}", row.get("unit", ""), place,
                     f"{min(numbers):.5g}", f"{max(numbers):.5g}", status]
            table.append("| " + " | ".join(cells) + " |")
            figures[f"spec.{row['name']}"] = worst
            if not row.get("stretch"):
                items.append({"name": row["name"], "status": "pass" if met else "fail", "text": ""})
    (RUN / "spec" / "table.md").write_text("\n".join(table) + "\n")
    print("wrote run/spec/table.md and run/spec/values.csv")

    # Write the report
    report = {"version": "1.6c", "name": "pcf_ota", "verdict": "PASS", "figures": figures,
              "inputs": {"build/pcf_ota/pcf_ota.gds": "0123456789abcdef" * 4},
              "checks": {"spec": {"status": "pass", "items": items},
                         "lef": {"status": "pass", "items": [{"name": "pcf_ota/size", "status": "pass",
                                                              "text": "98.78 by 104.915 um"}]}}}
    (RUN / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    print("wrote run/report.json")

    # Write the op deck at tt and the ac run folders
    (RUN / "spec" / "op" / "tt").mkdir(parents=True)
    (RUN / "spec" / "op" / "tt" / "run.sp").write_text("* op at tt\nIBIAS ibias 0 10u\n.end\n")
    gains = {where.split()[0]: value for value, where in VALUES["dc_gain"]}
    for _, where in VALUES["phase_margin"]:
        corner, load = where.split()
        folder = RUN / "spec" / "ac" / where.replace(" ", "_").replace("=", "_")
        folder.mkdir(parents=True)
        gain = gains[corner] if load == "cload=5p" else GAIN_50P[corner]
        (folder / "run.log").write_text(f"gain_db = {gain:.6e}\n")
    print("wrote the run logs of the ac bench")
    write_curve(RUN / "spec" / "ac" / "tt_cload_5p" / "ac_curve.txt", VALUES["gbw"][0][0] * 1e6, gains["tt"])
    write_curve(RUN / "spec" / "ac" / "tt_cload_50p" / "ac_curve.txt", VALUES["gbw_50p"][0][0] * 1e6, GAIN_50P["tt"])


if __name__ == "__main__":
    main()
