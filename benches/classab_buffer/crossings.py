# Margin of the follower at every downward crossing

import math
import os
import re
import sys
from pathlib import Path

HEADER = ["frequency", "real(loop)", "imag(loop)"]
NAME = re.compile(r"^loop_(\d+)$")


class CrossingError(RuntimeError):
    """A loop-gain file or setting that can't be read, with the file named."""


def expected_levels(vdd):
    """Input levels in mV that ac_levels.sp sweeps: 0.5 V to VDD - 0.5 V in 0.05 V steps, and VDD/2."""
    top = math.floor(1000 * (vdd - 0.5) + 0.5)
    levels = set(range(500, top + 1, 50))
    levels.add(math.floor(500 * vdd + 0.5))
    return levels


def read_loop(path):
    """Frequencies and complex loop gains of one sweep."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise CrossingError(f"{path}: can't be read ({error.strerror})") from None
    if not lines or lines[0].split() != HEADER:
        raise CrossingError(f"{path}: the first line is not '{' '.join(HEADER)}'")
    frequencies, gains = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise CrossingError(f"{path}: line {number} is not three finite numbers: {line.strip()!r}")
        if frequencies and values[0] <= frequencies[-1]:
            raise CrossingError(f"{path}: line {number}: the frequency does not rise")
        if values[0] <= 0 or (values[1] == 0 and values[2] == 0):
            raise CrossingError(f"{path}: line {number}: a zero frequency or loop gain")
        frequencies.append(values[0])
        gains.append(complex(values[1], values[2]))
    if len(frequencies) < 2:
        raise CrossingError(f"{path}: fewer than two frequencies")
    return frequencies, gains


def falls(frequencies, gains):
    """(frequency in Hz, margin in degrees) at every fall of the loop gain through 1.

    The phase is unwrapped from the lowest frequency, and the margin is 180 degrees plus the phase,
    so a fall with the phase past -180 degrees gives a negative margin. Both are interpolated in
    log frequency between the two points around the fall.
    """
    phases, last = [], None
    for gain in gains:
        phase = math.degrees(math.atan2(gain.imag, gain.real))
        if last is not None:
            phase -= 360 * round((phase - last) / 360)
        phases.append(phase)
        last = phase
    found = []
    for index in range(len(gains) - 1):
        high, low = math.log(abs(gains[index])), math.log(abs(gains[index + 1]))
        if high > 0 >= low:
            share = high / (high - low)
            lower, upper = math.log(frequencies[index]), math.log(frequencies[index + 1])
            frequency = math.exp(lower + share * (upper - lower))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            found.append((frequency, 180 + phase))
    return found


def least_margin(folder, vdd):
    """The least margin over every fall at every level, as (margin, level in V, frequency in Hz),
    and the most falls at one level. Of equal margins the lowest level and frequency are taken."""
    files = {}
    for path in Path(folder).iterdir():
        match = NAME.match(path.name)
        if match:
            files[int(match.group(1))] = path
    wanted = expected_levels(vdd)
    missing = sorted(wanted - files.keys())
    if missing:
        raise CrossingError(f"{folder}: no loop gain at {', '.join(f'{level / 1000:g} V' for level in missing)}")
    extra = sorted(files.keys() - wanted)
    if extra:
        raise CrossingError(f"{folder}: loop gains at levels that the bench does not sweep: "
                            f"{', '.join(files[level].name for level in extra)}")
    least, most = None, 0
    for level in sorted(wanted):
        frequencies, gains = read_loop(files[level])
        found = falls(frequencies, gains)
        if not found:
            raise CrossingError(f"{files[level]}: the loop gain at {level / 1000:g} V never falls through 0 dB "
                                f"between {frequencies[0]:g} Hz and {frequencies[-1]:g} Hz")
        most = max(most, len(found))
        for frequency, margin in found:
            if least is None or (margin, level, frequency) < least:
                least = (margin, level, frequency)
    margin, level, frequency = least
    return margin, level / 1000, frequency, most


def main(environ=os.environ):
    try:
        folder, vdd = environ.get("SIGNOFF_DIR"), environ.get("SIGNOFF_VDD")
        if not folder or not vdd:
            raise CrossingError("SIGNOFF_DIR and SIGNOFF_VDD must be set, as signoff sets them")
        try:
            supply = float(vdd)
        except ValueError:
            raise CrossingError(f"SIGNOFF_VDD: {vdd!r} is not a number") from None
        if not 1.5 <= supply <= 10:
            raise CrossingError(f"SIGNOFF_VDD: {supply:g} V lies outside 1.5 to 10 V")
        margin, level, frequency, most = least_margin(folder, supply)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"pm_least_deg = {margin:.6g}")
    print(f"pm_least_vin_v = {level:.6g}")
    print(f"pm_least_mhz = {frequency / 1e6:.6g}")
    print(f"falls_most = {most}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
