# ngspice runs

import os
import re
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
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


PROGRESS = "progress:"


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
    """Return a bench deck as text, with the block read from netlist and the parameters defined last."""
    lines = Path(bench).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    values = " ".join(f"{name}={value}" for name, value in parameters.items())

    # Define the parameters after the body, as signoff does, so that they win over any default.
    return "\n".join([lines[0], *models, f'.include "{Path(netlist).resolve()}"', *body, f".param {values}", ".end", ""])


def cores():
    """Number of cores this process may run on, which caps the ngspice runs that go at once."""
    return max(1, len(os.sched_getaffinity(0)))


@dataclass
class Batch:
    """What one ngspice run printed, with its wall time and peak memory."""

    stdout: str
    stderr: str
    seconds: float
    peak_mb: float


def report_progress(path, shown, progress):
    """Pass the progress lines that path gained since line shown; return the new count of lines."""
    lines = path.read_text(errors="replace").splitlines()
    for line in lines[shown:]:
        if line.startswith(PROGRESS):
            progress(line.strip())
    return len(lines)


def batch(text, deck, folder, timeout=120, progress=None):
    """Run a deck in batch mode on one thread inside folder, and fail on any fault line or exit code.

    progress, where given, is called with each printed line that begins with 'progress:'.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(deck).name
    path.write_text(text)
    (folder / ".spiceinit").write_text(kit_spiceinit(deck) + "\nset num_threads=1\n")
    environment = os.environ | {"PDK": KIT, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}

    # Send stdout and stderr to files apart, because an interleaved message can split a printed number.
    # Reap the process with wait4 to read its own peak memory, and pass on progress lines meanwhile.
    started = time.monotonic()
    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=out, stderr=err)
        except FileNotFoundError:
            raise NgspiceError(deck, "ngspice is not on PATH") from None
        shown = 0
        pause = 0.005
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if progress:
                shown = report_progress(folder / "ngspice.out", shown, progress)
            if pid:
                break
            if time.monotonic() - started > timeout:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
                raise NgspiceError(deck, f"ngspice ran longer than {timeout} s")
            time.sleep(pause)
            pause = min(pause * 2, 1.0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = time.monotonic() - started
    stdout = (folder / "ngspice.out").read_text(errors="replace")
    stderr = (folder / "ngspice.err").read_text(errors="replace")

    # Fail on the first fault line, then on the exit code
    output = stdout.splitlines() + stderr.splitlines()
    faults = [line.strip() for line in output if FAULT.search(line)]
    if faults:
        raise NgspiceError(deck, f"ngspice reported '{faults[0]}'")
    if process.returncode != 0:
        last = next((line.strip() for line in reversed(output) if line.strip()), "no output")
        raise NgspiceError(deck, f"ngspice exited with {process.returncode} after '{last}'")
    return Batch(stdout, stderr, seconds, usage.ru_maxrss / 1024)


def run(text, figures, deck="deck.sp", timeout=120):
    """Run a deck in batch mode on one thread and return the figures named, as {name: float}."""
    with tempfile.TemporaryDirectory(prefix="ngspice-") as folder:
        done = batch(text, deck, folder, timeout)
    return parse(done.stdout, figures, deck)


def run_all(jobs, workers=None):
    """Run (text, figures, deck) jobs side by side, never more at once than there are cores, in order."""
    jobs = list(jobs)
    if not jobs:
        return []
    count = min(workers or cores(), cores(), len(jobs))
    with ThreadPoolExecutor(max_workers=count) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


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
