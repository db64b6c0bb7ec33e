# Predicted against simulated quiescent point and swing of classab_buffer, and its least
# margin and GBW at every corner, at the three levels and at every level
#
# Prints the tables of doc/classab_buffer.md from the spec/values.csv that the last
# `signoff run signoff/classab_buffer.toml` left and the predictions stored in
# designs/classab_buffer/sizing.toml:
#     python3 scripts/classab_table.py > build/classab_table.md

import csv
import sys
import tomllib
from pathlib import Path

from boxsizer.blocks.classab_buffer.search import LEVEL_NAMES

VALUES = Path("build/signoff/classab_buffer/spec/values.csv")
SIZING = Path("designs/classab_buffer/sizing.toml")
LEVELS = {"inlevel=-1": "0.5 V", "inlevel=0": "VDD/2", "inlevel=1": "VDD - 0.5 V"}

# The input level of each name that the sizing file's loop figures use
INLEVELS = {name: level for level, name in LEVEL_NAMES.items()}


class TableError(RuntimeError):
    """A run or sizing file that can't be read, with the file named."""


def read(values=VALUES):
    """{row: {where: value}} from a run's values.csv."""
    if not Path(values).is_file():
        raise TableError(f"{values} does not exist; run signoff first")
    found = {}
    with Path(values).open() as stream:
        for entry in csv.DictReader(stream):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise TableError(f"{values}: {entry.get('row')} at {entry.get('where')}: {entry.get('value')!r} is not a number") from None
            found.setdefault(entry["row"], {})[entry["where"]] = value
    return found


def predictions(sizing=SIZING):
    """The stored predictions by corner, and the loop model's figures by corner where the sizing
    file holds them (a generated one does, a sizing by hand does not)."""
    try:
        data = tomllib.loads(Path(sizing).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{sizing}: {error}") from None
    found = data.get("predicted")
    if not isinstance(found, dict) or not found:
        raise TableError(f"{sizing}: no [predicted.*] tables")
    loop = {corner: values for corner, values in data.get("loop", {}).items() if isinstance(values, dict)}
    return found, loop


def model_extreme(values, figure):
    """(value, conditions) of the least of one figure of the loop model at a corner, with the
    conditions written as the run writes them; ties go to the first conditions in sorted order."""
    entries = {}
    for key, value in values.items():
        if key.startswith(figure + "_"):
            level, load = key[len(figure) + 1:].rsplit("_", 1)
            if level not in INLEVELS:
                raise TableError(f"the loop model's {key} names no input level of {sorted(INLEVELS)}")
            entries[f"cload={load} inlevel={INLEVELS[level]}"] = float(value)
    if not entries:
        raise TableError(f"the loop model gives no {figure}")
    return pick(entries)


def at_corner(values, corner):
    """The entries of one row at one corner, by the rest of where."""
    return {" ".join(where.split()[1:]): value for where, value in values.items() if where.split()[0] == corner}


def extreme(values, corner, greatest=False):
    """(value, conditions) of the least, or greatest, entry of a row at a corner; ties go to the
    first conditions in sorted order."""
    entries = at_corner(values, corner)
    if not entries:
        raise TableError(f"no value at {corner}")
    return pick(entries, greatest)


def pick(entries, greatest=False):
    """(value, conditions) of the least, or greatest, of {conditions: value}; ties go to the first
    conditions in sorted order."""
    best = (max if greatest else min)(entries.values())
    return best, sorted(key for key, value in entries.items() if value == best)[0]


def conditions(where):
    words = [LEVELS.get(word, word.replace("cload=", "")) for word in where.split()]
    return ", ".join(words)


def tables(found, predicted, loop=None):
    lines = ["| corner | supply predicted (uA) | supply simulated (uA) | ratio | output pair predicted (uA) | "
             "high_v predicted (mV) | high_v simulated (mV) | low_v predicted (mV) | low_v simulated (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, stored in predicted.items():
        try:
            lines.append(f"| {corner} | {stored['supply_ua']:.1f} | {found['iq'][corner]:.1f} | "
                         f"{found['quiescent_current'][corner]:.4f} | {stored['iq_out_ua']:.1f} | "
                         f"{stored['high_v'] * 1e3:.2f} | {found['swing_high'][corner] * 1e3:.2f} | "
                         f"{stored['low_v'] * 1e3:.2f} | {found['swing_low'][corner] * 1e3:.2f} |")
        except KeyError as error:
            raise TableError(f"no {error.args[0]} at {corner}") from None
    modelled = " | model (deg) | at" if loop else ""
    modelled_gbw = " | model (MHz) | at" if loop else ""
    lines += ["", f"| corner | least margin (deg) | at{modelled} | least GBW (MHz) | at{modelled_gbw} | "
              "largest start-up error (mV) | at |",
              "|---|---|---|" + ("---|---|" if loop else "") + "---|---|" + ("---|---|" if loop else "") + "---|---|"]
    for corner in predicted:
        margin, margin_at = extreme(found["phase_margin_loads"], corner)
        gbw, gbw_at = extreme(found["gbw_loads"], corner)
        start, start_at = extreme(found["start_up"], corner, greatest=True)
        cells = [corner, f"{margin:.1f}", conditions(margin_at)]
        if loop:
            if corner not in loop:
                raise TableError(f"the sizing file has no [loop.{corner}]")
            value, where = model_extreme(loop[corner], "pm_deg")
            cells += [f"{value:.1f}", conditions(where)]
        cells += [f"{gbw:.2f}", conditions(gbw_at)]
        if loop:
            value, where = model_extreme(loop[corner], "gbw_mhz")
            cells += [f"{value:.2f}", conditions(where)]
        cells += [f"{start:.2f}", conditions(start_at).replace("rload=10000.0", "10 kOhm").replace("rload=1000000000000.0", "no load")]
        lines.append("| " + " | ".join(cells) + " |")
    if "margin_all_levels" in found:
        lines += ["", "| corner | least margin at every level (deg) | at | input level (V) |"
                  + (" model (deg) | at | input level (V) |" if loop else ""),
                  "|---|---|---|---|" + ("---|---|---|" if loop else "")]
        for corner in predicted:
            margin, where = extreme(found["margin_all_levels"], corner)
            try:
                level = found["margin_all_levels_vin"][f"{corner} {where}"]
            except KeyError:
                raise TableError(f"no margin_all_levels_vin at {corner} {where}") from None
            cells = [corner, f"{margin:.1f}", conditions(where), f"{level:.2f}"]
            if loop:
                try:
                    model = loop[corner]
                    cells += [f"{model['pm_least_deg']:.1f}", f"{model['pm_least_load_pf']:g}p", f"{model['pm_least_vin_v']:.2f}"]
                except KeyError as error:
                    raise TableError(f"the sizing file's [loop.{corner}] has no {error.args[0]}") from None
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    try:
        predicted, loop = predictions()
        print(tables(read(), predicted, loop), end="")
    except TableError as error:
        print(f"classab_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
