# The boxsizer command

import argparse
import json
import os
import sys
import tempfile
import time
import tomllib
from pathlib import Path

from . import area, blocks, datasheet, layout, ngspice, openvaf, optimize, pcf, schematic, sizing, tables


def write_atomically(path, text):
    """Write text or bytes to path through a temporary file in the same folder, so a failed run leaves no partial file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with (os.fdopen(handle, "wb") if isinstance(text, bytes) else os.fdopen(handle, "w", newline="\n")) as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def run_schematic(arguments):
    loaded = sizing.load(arguments.sizing)
    output = arguments.output or Path(arguments.sizing).parent / f"{loaded.cell}.sch"
    text = schematic.render(loaded, schematic.source_name(arguments.sizing))
    write_atomically(output, text)
    print(f"boxsizer: wrote {output}")


def run_layout_tcl(arguments):
    loaded = sizing.load(arguments.sizing)
    write_atomically(arguments.output, layout.tcl_text(loaded, schematic.source_name(arguments.sizing)))
    print(f"boxsizer: wrote {arguments.output}")


def run_tables(arguments):
    started = time.monotonic()
    if arguments.slice:
        corners = [c for c in tables.read_corners(arguments.limits) if c.name in tables.SLICE_CORNERS]
        output = arguments.output or Path("tests/cases/tables")
        command = f"boxsizer tables {arguments.limits} --slice -o {output}"
        tables.build(corners, output, tables.SLICE_GRID, command, arguments.jobs)
    else:
        corners = tables.read_corners(arguments.limits)
        output = arguments.output or Path("build/tables")
        tables.build(corners, output, tables.Grid(), f"boxsizer tables {arguments.limits}", arguments.jobs)
    print(f"boxsizer: wrote {output}/index.toml in {time.monotonic() - started:.0f} s")


def run_size(arguments):
    spec = optimize.load_spec(arguments.spec)
    table_set = tables.Tables(spec.tables)
    command = f"boxsizer size {arguments.spec}"
    started = time.monotonic()
    try:
        best, evaluation = optimize.size(spec, table_set)
    except optimize.NoSizing as error:
        print(f"boxsizer: {error}", file=sys.stderr)
        return 1
    output = arguments.output or spec.output
    bare = spec.block.without_wiring(spec)
    schematic = optimize.evaluate(best[None, :], bare, table_set)
    text = spec.block.sizing_text(spec, evaluation, command, schematic)
    sizing.parse(tomllib.loads(text), output)
    write_atomically(output, text)
    print(f"boxsizer: wrote {output} in {time.monotonic() - started:.0f} s")
    return 0


def run_datasheet(arguments):
    cell = arguments.folder.name
    config = arguments.config or Path("signoff") / f"{cell}.toml"
    output = arguments.output or Path("build") / cell / f"{cell}_datasheet.md"
    plots_folder = output.parent / "datasheet"
    text, plots = datasheet.build(arguments.folder, config, arguments.curves, plots_folder.name)
    for name, data in plots.items():
        write_atomically(plots_folder / name, data)
        print(f"boxsizer: wrote {plots_folder / name} ({len(data) // 1024} kB)")
    write_atomically(output, text)
    print(f"boxsizer: wrote {output} from {arguments.folder}")

def run_verilog_a(arguments):
    command = f"boxsizer verilog-a {schematic.source_name(arguments.sizing)}"
    if arguments.spec:
        command += f" --spec {schematic.source_name(arguments.spec)}"
    spec = arguments.spec or Path(arguments.sizing).parent / "spec.toml"
    cell = sizing.load(arguments.sizing).cell
    block = blocks.load(cell, parts=("write_verilog_a",))
    text = block.write_verilog_a(arguments.sizing, spec, command)
    output = arguments.output or Path("build") / cell / f"{cell}.va"
    write_atomically(output, text)
    print(f"boxsizer: wrote {output}")


def run_predict(arguments):
    path = Path(arguments.sizing)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise sizing.SizingError(path, "", "no such sizing file") from None
    cell = sizing.parse(tomllib.loads(text), path).cell
    block = blocks.load(cell, parts=("sized_text",))
    config = arguments.config or Path("signoff") / f"{cell}.toml"
    command = f"boxsizer predict {schematic.source_name(path)}"
    written = block.sized_text(path, text, config, arguments.tables, command)
    write_atomically(path, written)
    print(f"boxsizer: wrote the predictions into {path}")


def run_osdi(arguments):
    output = arguments.output or Path(arguments.source).with_suffix(".osdi")
    message = openvaf.compile_model(arguments.source, output)
    if message:
        print(message)
    print(f"boxsizer: wrote {output}")


def run_area(arguments):
    block = arguments.block
    design, build = Path("designs") / block, Path("build") / block
    paths = {
        "sizing_path": arguments.sizing or design / "sizing.toml",
        "netlist_path": arguments.netlist or build / f"{block}.spice",
        "gds_path": arguments.gds or build / f"{block}.gds",
        "spec_path": arguments.spec or design / "spec.toml",
    }
    try:
        report = area.build(block, progress=lambda line: print(line, file=sys.stderr, flush=True), **paths)
    except area.AreaError as error:
        print(f"boxsizer: {error}", file=sys.stderr)
        return 1
    if arguments.json:
        print(json.dumps(area.data(report), indent=2))
    else:
        print(area.text(report), end="")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="boxsizer", description="Size analog blocks on IHP SG13G2 and write their views.")
    commands = top.add_subparsers(dest="command", metavar="command", required=True)

    # schematic
    command = commands.add_parser("schematic", help="write the xschem schematic of a sizing file")
    command.add_argument("sizing", help="sizing file, for example designs/BLOCK/sizing.toml")
    command.add_argument("-o", "--output", type=Path, help="schematic to write (default: <cell>.sch beside the sizing file)")
    command.set_defaults(run=run_schematic)

    # layout-tcl
    command = commands.add_parser("layout-tcl", help="write the layout parameters of a sizing file for Magic")
    command.add_argument("sizing", help="sizing file, for example designs/BLOCK/sizing.toml")
    command.add_argument("-o", "--output", type=Path, required=True, help="Tcl file to write")
    command.set_defaults(run=run_layout_tcl)

    # tables
    command = commands.add_parser("tables", help="build the device tables of every corner of a specification")
    command.add_argument("limits", help="specification or signoff configuration whose corners to build")
    command.add_argument("-o", "--output", type=Path, help="folder to write (default: build/tables, or tests/cases/tables with --slice)")
    command.add_argument("-j", "--jobs", type=int, help="ngspice runs at once (default and most: the cores this process may use)")
    command.add_argument("--slice", action="store_true", help="write the small slice of the unit tests, at tt on a coarse grid")
    command.set_defaults(run=run_tables)

    # size
    command = commands.add_parser("size", help="size a block for the smallest area that meets its specification")
    command.add_argument("spec", help="the tool's input, for example designs/BLOCK/spec.toml")
    command.add_argument("-o", "--output", type=Path, help="sizing file to write (default: the output that the input names)")
    command.set_defaults(run=run_size)

    # datasheet
    command = commands.add_parser("datasheet", help="write the datasheet of a block from a signoff run")
    command.add_argument("folder", metavar="run", type=Path,
                         help="folder of a finished signoff run, named after its block, for example build/signoff/BLOCK")
    command.add_argument("-o", "--output", type=Path,
                         help="datasheet to write, with its plots in datasheet/ beside it (default: build/BLOCK/BLOCK_datasheet.md)")
    command.add_argument("--config", type=Path,
                         help="signoff configuration of the run (default: signoff/BLOCK.toml)")
    command.add_argument("--curves", type=Path,
                         help="signoff folder whose ac runs at tt hold the frequency curves (default: the run)")
    command.set_defaults(run=run_datasheet)

    # verilog-a
    command = commands.add_parser("verilog-a", help="write the Verilog-A model of a sizing file at tt")
    command.add_argument("sizing", help="sizing file, for example designs/BLOCK/sizing.toml")
    command.add_argument("--spec", type=Path, help="the tool's input that names the tables (default: spec.toml beside the sizing file)")
    command.add_argument("-o", "--output", type=Path, help="model to write (default: build/BLOCK/BLOCK.va)")
    command.set_defaults(run=run_verilog_a)

    # predict
    command = commands.add_parser("predict", help="write the predicted quiescent point of every corner into a sizing file")
    command.add_argument("sizing", help="sizing file, for example designs/BLOCK/sizing.toml")
    command.add_argument("--config", type=Path, help="signoff configuration whose corners to predict (default: signoff/BLOCK.toml)")
    command.add_argument("--tables", type=Path, default=Path("build/tables"), help="device tables (default: build/tables)")
    command.set_defaults(run=run_predict)

    # osdi
    command = commands.add_parser("osdi", help="compile a Verilog-A model with OpenVAF")
    command.add_argument("source", type=Path, help="Verilog-A file, for example build/BLOCK/BLOCK.va")
    command.add_argument("-o", "--output", type=Path, help="library to write (default: the source with .osdi)")
    command.set_defaults(run=run_osdi)

    # area
    command = commands.add_parser("area", help="compare the predicted gate, capacitor and outline area with the layout")
    command.add_argument("block", help="block name, as designs/ names its folder")
    command.add_argument("--sizing", type=Path, help="sizing file (default: designs/BLOCK/sizing.toml)")
    command.add_argument("--netlist", type=Path, help="schematic netlist (default: build/BLOCK/BLOCK.spice)")
    command.add_argument("--gds", type=Path, help="layout that make layout writes (default: build/BLOCK/BLOCK.gds)")
    command.add_argument("--spec", type=Path, help="input of the sizing tool, for its outline estimate (default: designs/BLOCK/spec.toml)")
    command.add_argument("--json", action="store_true", help="print the report as JSON")
    command.set_defaults(run=run_area)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (sizing.SizingError, tables.TableError, ngspice.NgspiceError, optimize.SpecError, pcf.PcfError,
            datasheet.DatasheetError, openvaf.VerilogAError, blocks.BlockError) as error:
        print(f"boxsizer: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"boxsizer: {error.filename or arguments.command}: {error.strerror}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
