#!/usr/bin/env python3
# Sizing benchmark on one core
#
# Usage: python3 scripts/sizing_benchmark.py [--base COMMIT] [--core N] [--spec designs/BLOCK/spec.toml ...]

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUDGET_S = 60.0
BUDGET_MB = 2048.0

# One BLAS thread and one kernel, as boxsizer sets them itself
THREADS = {name: "1" for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")}


def run_size(tree, spec, core, output):
    """Size one block in a checkout; returns wall s, CPU s, peak resident MB, candidates and the last line."""
    environment = os.environ | THREADS | {"PYTHONPATH": str(tree)}
    command = ["taskset", "-c", str(core), sys.executable, "-m", "boxsizer.cli", "size", spec, "-o", str(output)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    done = subprocess.run(command, cwd=tree, env=environment, capture_output=True, text=True)
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        sys.exit(f"benchmark: `{' '.join(command)}` in {tree} exited with {done.returncode}:\n{done.stderr[-2000:]}")
    found = re.search(r"(\d+) candidates in", done.stdout)
    if not found:
        sys.exit(f"benchmark: no candidate count in the output of {tree}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    area = re.search(r"size: (\d+) um2 of gate and capacitor area", done.stdout)
    generations = re.findall(r"size: generation \d+ of \d+, .*, (\d+) s$", done.stdout, re.MULTILINE)
    return {"wall": wall, "cpu": cpu, "peak": after.ru_maxrss / 1024, "candidates": int(found[1]),
            "area": int(area[1]) if area else None, "search": float(generations[-1]) if generations else None}


def checkout(commit, folder):
    """A work tree of commit in folder, with the build's tables linked in."""
    subprocess.run(["git", "-C", str(ROOT), "worktree", "add", "--detach", "-q", str(folder), commit], check=True)
    (folder / "build").mkdir()
    (folder / "build" / "tables").symlink_to(ROOT / "build" / "tables")


def main():
    parser = argparse.ArgumentParser(description="size blocks on one core, this tree against a base commit")
    parser.add_argument("--base", default="HEAD", help="commit to compare with (default: %(default)s)")
    parser.add_argument("--core", type=int, default=0, help="core to pin every run to (default: %(default)s)")
    parser.add_argument("--spec", action="append", help="the tool's input of a block (default: every designs/*/spec.toml)")
    arguments = parser.parse_args()
    specs = arguments.spec or sorted(str(path.relative_to(ROOT)) for path in ROOT.glob("designs/*/spec.toml"))
    if not (ROOT / "build" / "tables" / "index.toml").is_file():
        sys.exit("benchmark: build/tables has no index.toml; run make tables first")

    results = {}
    with tempfile.TemporaryDirectory(prefix="benchmark.") as scratch:
        base = Path(scratch) / "base"
        checkout(arguments.base, base)
        try:
            for spec in specs:
                for name, tree in (("this tree", ROOT), (f"base {arguments.base}", base)):
                    if not (tree / spec).is_file():
                        print(f"benchmark: {spec} is not in {name}, so it is left out there")
                        continue
                    print(f"benchmark: sizing {spec} in {name} on core {arguments.core}", flush=True)
                    results[spec, name] = measured = isolated(tree, spec, arguments.core, Path(scratch) / "sizing.toml")
                    print(f"benchmark: {measured['wall']:.1f} s wall, {measured['cpu']:.1f} s CPU, "
                          f"{measured['peak']:.0f} MB peak, {measured['candidates']} candidates, {measured['area']} um2", flush=True)
        finally:
            subprocess.run(["git", "-C", str(ROOT), "worktree", "remove", "--force", str(base)], check=False)

    # Table of figures, and the ratios of this tree to the base
    print("\n| block | tree | wall (s) | of it, the search (s) | CPU (s) | peak (MB) | candidates | area (um2) |")
    print("|---|---|---|---|---|---|---|---|")
    for (spec, name), measured in results.items():
        print(f"| {Path(spec).parent.name} | {name} | {measured['wall']:.1f} | {measured['search']} | {measured['cpu']:.1f} | "
              f"{measured['peak']:.0f} | {measured['candidates']} | {measured['area']} |")
    print()
    failed = False
    for spec in specs:
        this = results.get((spec, "this tree"))
        base = results.get((spec, f"base {arguments.base}"))
        if this and base:
            print(f"{Path(spec).parent.name}: this tree over base, wall {this['wall'] / base['wall']:.3f}, "
                  f"CPU {this['cpu'] / base['cpu']:.3f}, peak {this['peak'] / base['peak']:.3f}")
        if this:
            within = this["wall"] <= BUDGET_S and this["peak"] <= BUDGET_MB
            failed |= not within
            print(f"{Path(spec).parent.name}: {'within' if within else 'outside'} the budget of {BUDGET_S:.0f} s "
                  f"and {BUDGET_MB:.0f} MB")
    return 1 if failed else 0


def isolated(tree, spec, core, output):
    """One sizing measured from a Python of its own.

    The peak memory of children is the largest over all of them, so each sizing is started
    from a fresh process, which then reads the figures of its one child.
    """
    helper = subprocess.run([sys.executable, str(Path(__file__)), "--one", str(tree), spec, str(core), str(output)],
                            capture_output=True, text=True)
    if helper.returncode != 0:
        sys.exit(helper.stdout + helper.stderr)
    wall, cpu, peak, candidates, area, search = helper.stdout.split()[-6:]
    return {"wall": float(wall), "cpu": float(cpu), "peak": float(peak), "candidates": int(candidates),
            "area": None if area == "None" else int(area), "search": None if search == "None" else float(search)}


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "--one":
        tree, spec, core, output = Path(sys.argv[2]), sys.argv[3], int(sys.argv[4]), Path(sys.argv[5])
        measured = run_size(tree, spec, core, output)
        print(measured["wall"], measured["cpu"], measured["peak"], measured["candidates"], measured["area"], measured["search"])
        sys.exit(0)
    shutil.which("taskset") or sys.exit("benchmark: taskset is not on PATH")
    sys.exit(main())
