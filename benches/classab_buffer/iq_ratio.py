"""Post script of the classab_buffer op bench: prints iq_ratio, the supply current that the run
measured over the supply current that the sizing file predicts for the same corner.

It reads iq_ua from run.log in $SIGNOFF_DIR, and the prediction from the table
[predicted.<corner>] of designs/classab_buffer/sizing.toml under the project's root, the folder it
starts in. A missing file, corner, figure or a value that is not a positive number stops it with
a message and exit status 1, so that signoff counts the run as failed.
"""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

SIZING = Path("designs/classab_buffer/sizing.toml")
FIGURE = re.compile(r"^\s*iq_ua\s*=\s*(\S+)\s*$")
KEY = "supply_ua"


class RatioError(RuntimeError):
    """What the script could not read, with the file named."""


def positive(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RatioError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise RatioError(f"{where}: {text!r} is not a positive number")
    return value


def measured(log):
    """The last iq_ua that the run printed."""
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        raise RatioError(f"{log}: can't be read ({error.strerror})") from None
    found = [match.group(1) for match in map(FIGURE.match, lines) if match]
    if not found:
        raise RatioError(f"{log}: the run printed no iq_ua")
    return positive(found[-1], f"{log}: iq_ua")


def predicted(sizing, corner):
    """The stored prediction of the whole supply current at corner, in uA."""
    try:
        data = tomllib.loads(Path(sizing).read_text())
    except OSError as error:
        raise RatioError(f"{sizing}: can't be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RatioError(f"{sizing}: not valid TOML ({error})") from None
    table = data.get("predicted", {}).get(corner)
    if not isinstance(table, dict):
        raise RatioError(f"{sizing}: no table [predicted.{corner}]")
    if KEY not in table:
        raise RatioError(f"{sizing}: [predicted.{corner}] has no {KEY}")
    return positive(table[KEY], f"{sizing}: predicted.{corner}.{KEY}")


def main(environ=os.environ, sizing=SIZING):
    try:
        corner = environ.get("SIGNOFF_CORNER")
        folder = environ.get("SIGNOFF_DIR")
        if not corner or not folder:
            raise RatioError("SIGNOFF_CORNER and SIGNOFF_DIR must be set, as signoff sets them")
        ratio = measured(Path(folder) / "run.log") / predicted(sizing, corner)
    except RatioError as error:
        print(f"iq_ratio: {error}", file=sys.stderr)
        return 1
    print(f"iq_ratio = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
