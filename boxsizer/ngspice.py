# ngspice runs

import os
import re
import subprocess
import tempfile
from pathlib import Path

from .sizing import KIT

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")

# Treat these lines as a failed run, even where ngspice exits with 0
FAULT = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such (command|vector)"
    r"|unable to open|undefined parameter|could not find|too (few|many) parameters|is not a valid .* line"
    r"|\bfailed!\s*$",
    re.IGNORECASE,
)


class NgspiceError(RuntimeError):
    """A run of ngspice that gave no usable figures, naming the deck and the line."""

    def __init__(self, deck, message):
        self.deck = str(deck)
        super().__init__(f"{deck}: {message}")


def kit_spiceinit(deck):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError(deck, "PDK_ROOT is not set, so the kit's .spiceinit can't be found")
    path = Path(root, KIT, "libs.tech", "ngspice", ".spiceinit")
    if not path.is_file():
        raise NgspiceError(deck, f"the kit has no {path}")
    return path.read_text()


def render_bench(bench, netlist, models=(), **parameters):
    """Return a bench deck as text, with pcf_ota read from netlist and the parameters defined last."""
    lines = Path(bench).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    values = " ".join(f"{name}={value}" for name, value in parameters.items())

    # Define the parameters after the body, as signoff does, so that they win over any default.
    return "\n".join([lines[0], *models, f'.include "{Path(netlist).resolve()}"', *body, f".param {values}", ".end", ""])


def run(text, figures, deck="deck.sp", timeout=120):
    """Run a deck in batch mode on one thread and return the figures named, as {name: float}."""
    # Write the deck and the kit's start-up file into a run folder of its own
    with tempfile.TemporaryDirectory(prefix="ngspice-") as folder:
        path = Path(folder, Path(deck).name)
        path.write_text(text)
        Path(folder, ".spiceinit").write_text(kit_spiceinit(deck) + "\nset num_threads=1\n")
        environment = os.environ | {"PDK": KIT, "SPICE_USERINIT_DIR": folder, "OMP_NUM_THREADS": "1"}

        # Read stdout and stderr apart, because an interleaved message can split a printed number.
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise NgspiceError(deck, "ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise NgspiceError(deck, f"ngspice ran longer than {timeout} s") from None

    # Fail on the first fault line, then on the exit code
    output = done.stdout.splitlines() + done.stderr.splitlines()
    faults = [line.strip() for line in output if FAULT.search(line)]
    if faults:
        raise NgspiceError(deck, f"ngspice reported '{faults[0]}'")
    if done.returncode != 0:
        last = next((line.strip() for line in reversed(output) if line.strip()), "no output")
        raise NgspiceError(deck, f"ngspice exited with {done.returncode} after '{last}'")
    return parse(done.stdout, figures, deck)


def parse(stdout, figures, deck="deck.sp"):
    """Read the lines 'name = number' of the figures named from a run's output."""
    wanted = {name.lower() for name in figures}
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name, value = match[1].lower(), match[2].strip()
        if not NUMBER.fullmatch(value):
            raise NgspiceError(deck, f"the line '{line.strip()}' holds no number")
        if name in found:
            raise NgspiceError(deck, f"{name} is printed more than once, last as '{line.strip()}'")
        found[name] = float(value)

    if not found:
        raise NgspiceError(deck, f"ngspice printed none of {', '.join(sorted(wanted))}")
    missing = sorted(wanted - found.keys())
    if missing:
        raise NgspiceError(deck, f"ngspice printed no line for {', '.join(missing)}")
    return found
